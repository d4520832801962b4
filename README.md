# kiebit

kiebit designs analog blocks on SKY130 from its own parameterised primitives. The first block is a wideband differential front end, the CMOS form of a bipolar X-ray readout LNA. A PTAT-plus-CTAT current reference and an 8-bit current-steering DAC follow.

Each primitive is a Python parameter set (kiebit/params), a Jinja2 SPICE template (templates) and a generator that writes a Magic Tcl script (kiebit/layout). The same parameter set renders the netlist and draws the layout, so LVS compares two views of one description. Magic runs the script with its sky130 device generators for the unit devices and writes the GDS. The project's own checks (kiebit/checks) read the built GDS. The design itself is described in doc/.

| cell | what it is | sign-off row |
| --- | --- | --- |
| pair_cc_nfet | nfet_01v8 pair, 4 units of 2 fingers (w 4 um, l 1 um) a side, ABBA/BAAB over two rows, one dummy unit at each row end, P+ tap ring | pair_cc_offset |
| pair_id_nfet | the same units interdigitated in one row, ABBAABBA | pair_id_offset |
| mirror_nfet | nfet_01v8 mirror, units of 2 fingers (w 2 um, l 2 um), reference of 2 units and outputs of 2, 4 and 8, point-symmetric over two rows, P+ tap ring | mirror_nfet_ratio |
| mirror_pfet | the same array of pfet_01v8 units (w 4 um) in an N-well with an N+ tap ring | mirror_pfet_ratio |
| res_array | res_high_po bodies of w 1.41 um, l 14.1 um, A 2 and B 6 in series, BBABBABB with a dummy body at each end, P+ tap ring | res_ratio |
| cap_array | cap_mim_m3_1 units of 10 um by 10 um, A the middle 2 x 2 of a 4 x 4 grid and B the 12 around it, one ring of dummy units | cap_ratio |
| pnp_array | pnp_05v5 W3p40L3p40 units, one in the middle of a 3 x 3 centroid against the eight around it, one ring of dummy units, P+ tap ring | pnp_dvbe |
| ring_pplus | closed P+ tap ring in the substrate, 0.5 um wide around a 10 um by 6 um hole | none, the ring check |
| ring_nwell | the same ring of N+ tap in an N-well | none, the ring check |

## Commands

    make          # build every netlist and layout, then sign off the primitive library and the front end
    make test     # build, run the unit tests and the layout invariants

Both create the virtual environment .venv on first use and install the package with its test extras. Everything generated goes to build/, which is never committed. Four studies are kept out of the tests and CI:

    make study          # cascade study of doc/study/cascade.md, about 3.5 minutes of ngspice for each of its three corners
    make opamp-study    # op-amp and in-amp stage study of the front end's design document, about 35 s with 8 jobs (OPAMP_JOBS); OPAMP=build/extracted/lna_opamp.spice runs it on the extracted op-amp
    make lna-study      # stage 1, coupling and bias study of the same document, about 4.5 minutes with 8 jobs (LNA_JOBS)
    make mc             # front-end offset over 300 mismatch samples at tt with its histogram in build/mc, about 8 minutes on 8 cores

The front end's hand analysis is in kiebit/analysis and doc/analysis.rst, and its design figures in blocks/lna/lna.toml. The whole front end is built from the parameter sets in blocks/lna. `make netlists` writes it to build/netlist/lna.spice, with its in-amp stage and op-amp also in lna_inamp.spice and lna_opamp.spice. `make layouts` draws each of the 17 primitive instances of the front end as a cell of its own, then the op-amp (lna_opamp) and the in-amp stage (lna_inamp) from their floorplans in blocks/lna, with the primitives placed as they were drawn (kiebit/layout/block.py). signoff/lna.toml holds each of them to drc, lvs and extraction, and `make test` runs the layout checks on every primitive where the blocks place it. After `signoff extract signoff/lna.toml lna_inamp`, `python -m kiebit.stagegain` reads the in-amp network's ratio at the op-amps' sense nodes and `python -m kiebit.wiring` the capacitance of its nets. The front end itself has no layout yet, so signoff simulates the schematic for each row of the specification, and the rows stay open until the layout exists. `make pin-currents` (in CI) simulates the DC current of every primitive pin at every corner and fails where a parameter set names less than that for the pin's pad.

## Tools

| tool | used for |
| --- | --- |
| signoff | the project's sign-off: DRC, LVS, extraction, and every specification row over corners |
| Magic | layout from the generated Tcl, with the kit's device generators |
| netgen | LVS, called by signoff |
| ngspice | benches, called by signoff |
| KLayout and its Python module | DRC deck (through signoff), and the project's GDS checks |
| OpenVAF, xschem | the amplifier's Verilog-A and symbol views |
| Python 3.11 with Jinja2, sympy, numpy, matplotlib, klayout and pytest | parameter sets, templates, generators, checks, figures and tests |
| SKY130 (sky130A) under PDK_ROOT | models, Magic technology and device generators, DRC and LVS set-up |

Every Python package that the project imports is installed from PyPI under its own name. The primitive library is signed off by `signoff run signoff/primitives.toml` and the front end by `signoff run signoff/lna.toml`, and each verdict is the last line of its run. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of what is not met yet.

The specification is locked: signoff/*.limits.toml are copies of the locked files and are never edited here.
