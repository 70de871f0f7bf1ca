.subckt leg_regulator vdd vss vref legs sense

* The level is vref less an lvt nfet's gate voltage plus another's at 1/38 of its current density,
* about 0.15 V below vref. The difference grows with temperature, so the level falls by about 0.4 mV/K
* and holds back the legs, which otherwise gain speed with temperature faster than the sense lanes do.
* Both followers are lvt, so the difference hardly moves with process, and vref only ever sees a gate.

* bias
* The bias is taken from the regulated node, so it does not move with vdd, and its long pmos is the
* node's only steady load: it pulls the node back down after an overshoot, which the pass cannot.
* The pmos from vdd starts the bias and turns off once legs passes about 0.8 V.
xstart bias legs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_source bias vss legs legs sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shifts
xreference_follower vdd vref reference_level vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_sink reference_level bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfeedback_follower vdd sense feedback_level vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeedback_sink feedback_level bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier
* short devices hold its gain near 30, so that its output pole stays well above the crossover that the
* decoupling sets
xinput_feedback mirror feedback_level tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_reference drive reference_level tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device and decoupling
xpass legs drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 20 pF, so the charge that a sample's ramps draw is a dip of about 25 mV, gone long before the
* next launch
xdecap vss legs vss vss sky130_fd_pr__nfet_01v8 w=250 l=10 ad=72.5 as=72.5 pd=500.58 ps=500.58
.ends leg_regulator
