{%- set bias = sets.opamp_bias %}{% set pair = sets.opamp_pair %}{% set load = sets.opamp_load %}
{%- set out = sets.opamp_out %}{% set rz = sets.opamp_rz %}{% set cc = sets.opamp_cc %}
* {{ name }}: two-stage Miller op-amp, nfet_01v8_lvt input pair on pfet_01v8_lvt mirror loads,
* pfet common-source output stage, nfet tail and sink copied from ibias
.subckt {{ name }} inp inm out ibias vdd vss
Xbias {{ wire(bias, ref="ibias", da="tail", db="out", s="vss", b="vss") }} {{ bias.name }}
Xpair {{ wire(pair, da="d1", db="d2", ga="inm", gb="inp", s="tail", b="vss") }} {{ pair.name }}
Xload {{ wire(load, ref="d1", da="d2", s="vdd", b="vdd") }} {{ load.name }}
Xout {{ wire(out, ref="d2", da="out", s="vdd", b="vdd") }} {{ out.name }}
Xrz {{ wire(rz, pa="d2", na="nz", sub="vss") }} {{ rz.name }}
Xcc {{ wire(cc, ta="nz", bot="out", sub="vss") }} {{ cc.name }}
.ends {{ name }}
