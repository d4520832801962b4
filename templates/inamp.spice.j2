{%- set network = sets.inamp_network %}{% set replica = sets.inamp_replica %}{% set step = sets.inamp_step %}
* {{ name }}: two op-amps as non-inverting amplifiers across the R2, 2R1, R2 network;
* vcm2 takes the replica's current and sits one input-device vgs above the step
.subckt {{ name }} inp inn outp outn vcm2 ibiasp ibiasn vdd vss
Xampp inp fbp outp ibiasp vdd vss lna_opamp
Xampn inn fbn outn ibiasn vdd vss lna_opamp
Xnetwork {{ wire(network, pa="outp", na="fbp", pb="fbp", nb="fbn", pc="fbn", nc="outn", sub="vss") }} {{ network.name }}
Xreplica {{ wire(replica, da="vcm2", db="vcm2", ga="vcm2", gb="vcm2", s="vstep", b="vss") }} {{ replica.name }}
Xstep {{ wire(step, pa="vstep", na="vss", sub="vss") }} {{ step.name }}
.ends {{ name }}
