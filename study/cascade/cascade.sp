* cascade: diode-loaded nfet stages in a chain of one, two and three, and one resistor-loaded stage
*
* Every stage is the cascade_pair with an ideal 200 uA tail. The diode stages
* are coupled by ideal capacitors, and each stage's inputs are biased to vcm
* through ideal resistors, because at 1.8 V a stage's output sits too low to
* bias the next one's gates directly. One drive source sets the nominal
* differential output amplitude (amp, peak), and each variant's input is that
* divided by its nominal gain, so every variant sweeps about the same output.
.param vcm=1.0 amp=0.01 tail=200u cc=10p rb=100k
.param gain1=1.86 gain2=3.3 gain3=5.86 gainr=5.86 gainb=2.2

.subckt diode_stage inp inn outp outn vdd
itail tail 0 {tail}
xpair outn outp inp inn tail 0 cascade_pair
xloadp vdd vdd vdd vdd outp 0 cascade_load
xloadn vdd vdd vdd vdd outn 0 cascade_load
.ends diode_stage

* the same stage with each load's bulk on its own source, as in an isolated p-well
.subckt diode_stage_nobody inp inn outp outn vdd
itail tail 0 {tail}
xpair outn outp inp inn tail 0 cascade_pair
xloadp vdd vdd vdd vdd outp outp cascade_load
xloadn vdd vdd vdd vdd outn outn cascade_load
.ends diode_stage_nobody

.subckt coupling outp outn inp inn bias
ccp outp inp {cc}
ccn outn inn {cc}
rbp inp bias {rb}
rbn inn bias {rb}
.ends coupling

vsupply vdd 0 {vdd}
vbias cm 0 {vcm}
vdrive drive 0 dc 0 ac 1 sin(0 {amp} 1meg)

* one stage
e1p s1inp cm drive 0 {0.5/gain1}
e1n s1inn cm drive 0 {-0.5/gain1}
x1 s1inp s1inn s1outp s1outn vdd diode_stage

* two stages
e2p s2inp cm drive 0 {0.5/gain2}
e2n s2inn cm drive 0 {-0.5/gain2}
x2a s2inp s2inn s2ap s2an vdd diode_stage
x2c s2ap s2an s2bp s2bn cm coupling
x2b s2bp s2bn s2outp s2outn vdd diode_stage

* three stages
e3p s3inp cm drive 0 {0.5/gain3}
e3n s3inn cm drive 0 {-0.5/gain3}
x3a s3inp s3inn s3ap s3an vdd diode_stage
x3c s3ap s3an s3bp s3bn cm coupling
x3b s3bp s3bn s3cp s3cn vdd diode_stage
x3d s3cp s3cn s3dp s3dn cm coupling
x3e s3dp s3dn s3outp s3outn vdd diode_stage

* one stage without the loads' body effect
ebp sbinp cm drive 0 {0.5/gainb}
ebn sbinn cm drive 0 {-0.5/gainb}
xb sbinp sbinn sboutp sboutn vdd diode_stage_nobody

* resistor-loaded stage
erp srinp cm drive 0 {0.5/gainr}
ern srinn cm drive 0 {-0.5/gainr}
irtail srtail 0 {tail}
xrpair sroutn sroutp srinp srinn srtail 0 cascade_pair
xrload vdd sroutn vdd sroutp 0 cascade_res
