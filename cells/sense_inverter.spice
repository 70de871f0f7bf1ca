.subckt sense_inverter vs p ds vss
* W*L of 10 um^2 for 1.85 mV of Vt sigma; L 2 um as in the delay line legs; W 5 um gives about 5 ns at 1.74 V
xsense ds p vs vs sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* narrow and long, so it only holds ds low and barely fights the falling p edge
xreset ds p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_inverter
