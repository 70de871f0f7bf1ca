.subckt vref_decap vref vss
* 26 gates of 10 x 15 um, about 1.18 pF each and 30 pF in all, so the 10 ohm source
* refills the charge that lane 3 draws well inside the sense delay
xgate0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate10 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate11 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate12 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate13 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate14 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate15 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate16 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate17 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate18 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate19 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate20 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate21 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate22 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate23 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate24 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate25 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends vref_decap
