mirror: output current ratios of the nfet and pfet current mirrors

* 10 uA a unit. Source wiring resistance R adds about gm R to an output's ratio
* error and gm grows with the current, so a high current is the harder case.
.param iunit = 10u
.param ireference = {2 * iunit}

vsupply vdd 0 {vdd}

* nfet mirror, reference current from vdd into ref, drains held at v(ref)
vnr vdd nrs 0
in nrs nref {ireference}
xnmirror nref nda ndb ndc 0 0 mirror_nfet
ena nha 0 nref 0 1
enb nhb 0 nref 0 1
enc nhc 0 nref 0 1
vna nha nda 0
vnb nhb ndb 0
vnc nhc ndc 0

* pfet mirror, reference current from ref to ground, drains held at v(ref)
vpr prs 0 0
ip pref prs {ireference}
xpmirror pref pda pdb pdc vdd vdd mirror_pfet
epa pha 0 pref 0 1
epb phb 0 pref 0 1
epc phc 0 pref 0 1
vpa pda pha 0
vpb pdb phb 0
vpc pdc phc 0

.control
set num_threads=1
op

* drawn ratios of outputs A, B and C: 2, 4 and 8 units over a reference of 2
let ratio = vector(3)
let ratio[0] = 1
let ratio[1] = 2
let ratio[2] = 4
let nfet_reference = i(vnr)
let nfet = vector(3)
let nfet[0] = i(vna)
let nfet[1] = i(vnb)
let nfet[2] = i(vnc)
let nfet_ratio_err_pct = vecmax(abs(nfet / (ratio * nfet_reference) - 1)) * 100

let pfet_reference = i(vpr)
let pfet = vector(3)
let pfet[0] = i(vpa)
let pfet[1] = i(vpb)
let pfet[2] = i(vpc)
let pfet_ratio_err_pct = vecmax(abs(pfet / (ratio * pfet_reference) - 1)) * 100

print nfet_ratio_err_pct
print pfet_ratio_err_pct
.endc

.end
