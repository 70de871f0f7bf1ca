.subckt header_pair vmon vref vs mon_n ref_n
* eight 5 um fingers a side, about 90 ohm on, so the drop stays a few mV at the lane current.
* each side is one instance of eight fingers, drawn as one device with one mismatch draw
xmonitor vs mon_n vmon vs sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xreference vs ref_n vref vs sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
.ends header_pair
