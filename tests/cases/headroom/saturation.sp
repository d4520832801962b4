lone lvt nfet and pfet in saturation at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vgn gn 0 0.7
vdn dn 0 0.9
vgp gp 0 1.0
vdp dp 0 0.9
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xmp dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5

.control
op
echo op xmn vds $&@m.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]
echo op xmn vdsat $&@m.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo op xmp vds $&@m.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]
echo op xmp vdsat $&@m.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmn.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[vth]
.endc
.end
