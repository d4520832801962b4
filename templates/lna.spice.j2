{%- set pair = sets.stage1_pair %}{% set load = sets.stage1_load %}{% set tail = sets.stage1_tail %}
{%- set head = sets.bias_head %}{% set pbias = sets.bias_pfet %}
{%- set ccp = sets.coupling_ccp %}{% set ccn = sets.coupling_ccn %}{% set rb = sets.coupling_rb %}
* {{ name }}: differential front end. Stage 1 is an nfet_01v8_lvt pair on diode loads to vdd
* with pfet bleeds; it is coupled through Cc and Rb to the in-amp stage, whose inputs
* sit at vcm2. The stage-1 drains are crossed, so that outp rises with inp.
.subckt {{ name }} inp inn outp outn ibias vdd vss
* bias: ibias into the head diode, copied into the pfet array, which feeds the bleeds,
* the op-amp biases, the vcm2 replica and the tail's reference
Xhead {{ wire(head, ref="ibias", da="pgate", s="vss", b="vss") }} {{ head.name }}
Xpbias {{ wire(pbias, ref="pgate", da="o1n", db="o1p", dc="ibp", de="ibn", df="vcm2", dg="tref", s="vdd", b="vdd") }} {{ pbias.name }}
Xtail {{ wire(tail, ref="tref", da="tail", s="vss", b="vss") }} {{ tail.name }}
* stage 1
Xpair {{ wire(pair, da="o1n", db="o1p", ga="inp", gb="inn", s="tail", b="vss") }} {{ pair.name }}
Xload {{ wire(load, da="o1n", db="o1p", ga="vdd", gb="vdd", s="vdd", b="vss") }} {{ load.name }}
* coupling: o1p, which rises with inp, feeds the p side
Xccp {{ wire(ccp, ta="cp", bot="o1p", sub="vss") }} {{ ccp.name }}
Xccn {{ wire(ccn, ta="cn", bot="o1n", sub="vss") }} {{ ccn.name }}
Xrb {{ wire(rb, pa="cp", na="vcm2", pb="cn", nb="vcm2", sub="vss") }} {{ rb.name }}
* in-amp stage
Xinamp cp cn outp outn vcm2 ibp ibn vdd vss lna_inamp
.ends {{ name }}
