.subckt vref_decap vref vss
* 68 nfet gates of about 1.18 pF in inversion under 68 mim plates of about 0.30 pF drawn over their
* footprints: 100 pF holds the middle lane within about 1.5 mV through a 1 kohm reference source, since
* lane 3 draws about 0.15 pC from vref in each calibration sample
* one kit device each with m, because 68 instances cost every lane sample 68 model evaluations
xgate vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=68
xplate vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=68
.ends vref_decap
