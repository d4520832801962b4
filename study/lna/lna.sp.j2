* front-end study, bench {{ bench }}, corner {{ corner.name }}
.lib {{ library }} {{ corner.name }}
.temp {{ corner.temp }}
.option reltol=1e-4 gmin=1e-15
.include {{ netlist }}

Vdd vdd 0 {{ corner.vdd }}
Vcm cm 0 1.0
Vin inp inn DC 0 AC 1
Ein inn cm inp inn -0.5
Ibias vdd bias 10u
Xdut inp inn outp outn bias vdd 0 lna
Clp outp 0 1p
Cln outn 0 1p
{%- if bench == "stage" %}

* lone coupling capacitor, for its value at this corner
Vcc tcc 0 DC 0 AC 1
Xcc tcc 0 0 coupling_ccp
{%- endif %}

.control
set num_threads=1
{%- if bench == "stage" %}
op
{%- for device in devices %}
echo "op {{ device.name }} vds $&@{{ device.vector }}[vds]"
echo "op {{ device.name }} vdsat $&@{{ device.vector }}[vdsat]"
{%- endfor %}
{%- for label, vector in points %}
{%- for quantity in ("id", "vgs", "vds", "vdsat", "gm", "gmbs", "gds") %}
echo "point {{ label }} {{ quantity }} $&@{{ vector }}[{{ quantity }}]"
{%- endfor %}
{%- endfor %}
{%- for label, vectors in sums %}
let total = 0
{%- for vector in vectors %}
let total = total + @{{ vector }}[id]
{%- endfor %}
let {{ label }} = abs(total) * 1e6
echo "{{ label }} = $&{{ label }}"
{%- endfor %}
{%- for node in nodes %}
let v_{{ node }} = v(xdut.{{ node }})
echo "v_{{ node }} = $&v_{{ node }}"
{%- endfor %}
let vsg_bleed = {{ corner.vdd }} - v(xdut.pgate)
echo "vsg_bleed = $&vsg_bleed"
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"
ac lin 1 1meg 1meg
let a1 = (v(xdut.o1p) - v(xdut.o1n)) / (v(inp) - v(inn))
let divider = (v(xdut.cp) - v(xdut.cn)) / (v(xdut.o1p) - v(xdut.o1n))
let g2 = (v(outp) - v(outn)) / (v(xdut.cp) - v(xdut.cn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a1_1m = mag(a1)
let divider_1m = mag(divider)
let g2_1m = mag(g2)
let gain_1m = mag(gain)
let gain_re = real(gain)
let cc_pf = imag(-i(vcc)) / (2 * pi * 1e6) * 1e12
echo "cc_pf = $&cc_pf"
echo "a1_1m = $&a1_1m"
echo "divider_1m = $&divider_1m"
echo "g2_1m = $&g2_1m"
echo "gain_1m = $&gain_1m"
echo "gain_re = $&gain_re"
{%- elif bench == "noise" %}
op
noise v(outp, outn) vin dec 10 1k 10meg 1
setplot previous
write noise.raw all
ac lin 1 1meg 1meg
let a1 = mag((v(xdut.o1p) - v(xdut.o1n)) / (v(inp) - v(inn)))
let divider = mag((v(xdut.cp) - v(xdut.cn)) / (v(xdut.o1p) - v(xdut.o1n)))
echo "a1_1m = $&a1"
echo "divider_1m = $&divider"
{%- elif bench == "mismatch" %}
* one sample a seed, the same in every run
let sample = 1
while sample <= {{ samples }}
  setseed $&sample
  reset
  op
{%- for label, vectors in sums %}
  let total = 0
{%- for vector in vectors %}
  let total = total + @{{ vector }}[id]
{%- endfor %}
  let {{ label }} = abs(total) * 1e6
{%- endfor %}
  echo "sample $&sample{% for label, _ in sums %} {{ label }} $&{{ label }}{% endfor %}"
  let sample = sample + 1
end
{%- endif %}
.endc
.end
