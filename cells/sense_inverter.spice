.subckt sense_inverter vs p ds vss
* W*L of 19 um^2 for 1.34 mV of Vt sigma at the old W/L of 2.5. L stays inside the kit's 2 to 4 um length bin,
* where the delay line's 2 um legs sit too, so the lanes and the line track over corners
xsense ds p vs vs sky130_fd_pr__pfet_01v8 w=6.9 l=2.76 ad=2.001 as=2.001 pd=14.38 ps=14.38
* narrow and long, so it only holds ds low and barely fights the falling p edge
xreset ds p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_inverter
