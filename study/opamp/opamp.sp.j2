* op-amp and in-amp stage study, bench {{ bench }}, corner {{ corner.name }}
.lib {{ library }} {{ corner.name }}
.temp {{ corner.temp }}
.option reltol=1e-4 gmin=1e-15
.include {{ netlist }}

Vdd vdd 0 {{ corner.vdd }}
{%- if bench == "stage" %}

* in-amp stage: op-amp biases and the replica's current from ideal sources
Ibp vdd ibp {{ ibias }}
Ibn vdd ibn {{ ibias }}
Irep vdd vcm2 {{ irep }}
Xs inp inn outp outn vcm2 ibp ibn vdd 0 lna_inamp
Clp outp 0 {{ load }}
Cln outn 0 {{ load }}
* coupling from stage 1: Cc from the differential source, Rb to vcm2
Rbp inp vcm2 {{ rb }}
Rbn inn vcm2 {{ rb }}
Ccp inp sp {{ cc }}
Ccn inn sn {{ cc }}
Vsp sp 0 DC 0 AC 0.5
Esn sn 0 sp 0 -1
{%- else %}

* vcm2 from the in-amp stage's own replica and step, buffered for the bench
Irep vdd vcm2 {{ irep }}
Xreplica vcm2 vcm2 vcm2 vcm2 vstep 0 inamp_replica
Xstep vstep 0 0 inamp_step
Ecm cm 0 vcm2 0 1
Rcmf cm cmf 1Meg noisy=0
Ccmf cmf 0 1
Ecmq cmq 0 cmf 0 1
{%- endif %}
{%- if bench in ("cm", "dm") %}

* {{ bench }} loop: two op-amps on the network, Middlebrook injection at each output
Ibp vdd ibp {{ ibias }}
Ibn vdd ibn {{ ibias }}
Xap pin fbp xp ibp vdd 0 lna_opamp
Xan nin fbn xn ibn vdd 0 lna_opamp
Vip jp xp DC 0 AC 1
Vin jn xn DC 0 AC 1 {{ 0 if bench == "cm" else 180 }}
Vap jp yp DC 0
Van jn yn DC 0
Iip 0 jp DC 0 AC 0
Iin 0 jn DC 0 AC 0 {{ 0 if bench == "cm" else 180 }}
Clp yp 0 {{ load }}
Cln yn 0 {{ load }}
Xnetwork yp fbp fbp fbn fbn yn 0 inamp_network
Rbp pin cm {{ rb }}
Rbn nin cm {{ rb }}
Ccp pin 0 {{ cc }}
Ccn nin 0 {{ cc }}
{%- elif bench == "open" %}

* open loop with the real load, inverting inputs held by a slow servo from each output
Ibp vdd ibp {{ ibias }}
Ibn vdd ibn {{ ibias }}
Xap ip mp op ibp vdd 0 lna_opamp
Xan in mn on ibn vdd 0 lna_opamp
Clp op 0 {{ load }}
Cln on 0 {{ load }}
Xnetwork op fp fp fn fn on 0 inamp_network
Rsp op mp 1G
Csp mp 0 1
Rsn on mn 1G
Csn mn 0 1
Vip ip cm DC 0 AC 0.5
Ein in cm cm ip 1

* one op-amp with 1 pF alone, on a supply of its own, for gm/(2 pi Cc) and the supply current
Vddu vddu 0 {{ corner.vdd }}
Ibu vdd ibu {{ ibias }}
Xau iu mu ou ibu vddu 0 lna_opamp
Cu ou 0 {{ load }}
Rsu ou mu 1G
Csu mu 0 1
Viu iu cm DC 0 AC 1

* lone Miller capacitor and nulling resistor, for their values at this corner
Vcc tcc 0 DC 0 AC 1
Xcc tcc 0 0 opamp_cc
Vrz trz 0 DC 1
Xrz trz 0 0 opamp_rz
Vr2 tr2 0 DC 1
Xr2 tr2 0 0 0 0 0 0 inamp_network

* lone input pair with its nodes held, for the gate capacitance of its non-inverting side
Vgd gd 0 DC 0.9
Vgs gs 0 DC 0.3
Vga ga cm DC 0
Vgb gb cm DC 0 AC 1
Xgate gd gd ga gb gs 0 opamp_pair
{%- elif bench == "noise" %}

* one op-amp as a non-inverting amplifier on noiseless R2 and R1, for its own noise
Ib vdd ib {{ ibias }}
Xa i m o ib vdd 0 lna_opamp
Cl o 0 {{ load }}
R2 o m {{ r2 }} noisy=0
R1 m cmq {{ r1 }} noisy=0
Rb i cm {{ rb }} noisy=0
Cc i v {{ cc }}
Vi v 0 DC 0 AC 1
{%- endif %}

.control
set wr_singlescale
set wr_vecnames
op
{%- if bench == "stage" %}
{%- for device in devices %}
echo "op {{ device.name }} vds $&@{{ device.vector }}[vds]"
echo "op {{ device.name }} vdsat $&@{{ device.vector }}[vdsat]"
{%- endfor %}
{%- for label, vector in points %}
{%- for quantity in ("id", "vgs", "vds", "vdsat", "gm") %}
echo "point {{ label }} {{ quantity }} $&@{{ vector }}[{{ quantity }}]"
{%- endfor %}
{%- endfor %}
let vos = (v(inp) - v(xs.fbp)) * 1e3
echo "vos_mv = $&vos"
let vcm2 = v(vcm2)
echo "vcm2 = $&vcm2"
let vtail = v(xs.xampp.{{ tail_node }})
echo "vtail = $&vtail"
let iout = 0
{%- for device in output_devices %}
let iout = iout + @{{ device }}[id]
{%- endfor %}
let iout = iout * 1e6
echo "iout_ua = $&iout"
let cgg1 = 0
{%- for device in input_devices %}
let cgg1 = cgg1 + @{{ device }}[cgg]
{%- endfor %}
let cgg1 = cgg1 * 1e15
echo "cgg_ff = $&cgg1"
{%- if full %}
ac dec 10 1e5 1e7
let g2 = (v(outp) - v(outn)) / (v(inp) - v(inn))
let g2m = mag(g2)
let g2r = real(g2)
meas ac g2_1m find g2m at=1e6
meas ac g2_re find g2r at=1e6
let cin = imag(-i(vsp) / v(inp)) / (2 * pi * frequency) * 1e15
meas ac cin_ff find cin at=1e6
* the same capacitance from the divider that it makes with Cc
let divider = ({{ cc }} * (mag(v(sp) / v(inp)) - 1)) * 1e15
meas ac cin_divider_ff find divider at=1e6
{%- endif %}
{%- elif bench in ("cm", "dm") %}
let vos = (v(pin) - v(fbp)) * 1e3
echo "vos_{{ bench }}_mv = $&vos"
ac dec 20 1e4 1e10
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 1e4 1e10
let tv = -ac1.v(xp) / ac1.v(jp)
let ti = i(vip) / i(vap)
let t = (tv * ti - 1) / (tv + ti + 2)
let {{ bench }}_re = real(t)
let {{ bench }}_im = imag(t)
wrdata loop.txt {{ bench }}_re {{ bench }}_im
{%- elif bench == "open" %}
let idd = (-i(vddu) + {{ ibias }}) * 1e6
echo "idd_ua = $&idd"
let gm1 = 0
{%- for device in unloaded_input_devices %}
let gm1 = gm1 + @{{ device }}[gm]
{%- endfor %}
let gm1 = gm1 * 1e3
echo "gm1_ms = $&gm1"
let rz = 1 / abs(i(vrz))
echo "rz_ohm = $&rz"
let r2 = 1 / abs(i(vr2))
echo "r2_ohm = $&r2"
{%- for name, terms in sums %}
let {{ name }} = 0
{%- for device, quantity in terms %}
let {{ name }} = {{ name }} + abs(@{{ device }}[{{ quantity }}])
{%- endfor %}
echo "{{ name }} = $&{{ name }}"
{%- endfor %}
ac dec 20 1e4 1e8
let aol = mag((v(op) - v(on)) / (v(ip) - v(in)))
meas ac a0 find aol at=1e4
meas ac a10 find aol at=1e7
meas ac a_1m find aol at=1e6
let gbw = a10 * 10
echo "gbw_mhz = $&gbw"
let a0db = 20 * log10(a0)
echo "a0_db = $&a0db"
let au = mag(v(ou) / v(iu))
meas ac au10 find au at=1e7
let gbwu = au10 * 10
echo "gbw_unloaded_mhz = $&gbwu"
let ccv = mag(i(vcc)) / (2 * pi * frequency) * 1e12
meas ac cc_pf find ccv at=1e6
let cgate = imag(-i(vgb)) / (2 * pi * frequency) * 1e15
meas ac cgg_ac_ff find cgate at=1e6
{%- elif bench == "noise" %}
noise v(o) vi dec 10 1e5 1e7
setplot noise1
let vn = inoise_spectrum[10] * 1e9
let fn = frequency[10]
echo "noise_at_hz = $&fn"
echo "vn_1m_nv = $&vn"
{%- endif %}
.endc
.end
