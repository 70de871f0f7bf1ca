.subckt clock_buffers clk_pad clk launch p line cp cal mon_n ref_n vmon vref vdd vss

* clock receiver
* small first stage, so the 1 ns pad edges cost little crossover current
xclock_in_p clk_b clk_pad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_in_n clk_b clk_pad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.3 ns edges into 100 fF of sequencer clock pins
xclock_out_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_out_n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P driver
* three stages, launch rising pulls p low; only the pull-downs of stages one and three and the
* pull-up of stage two are sized for that edge
xlaunch_in_p launch_b launch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlaunch_in_n launch_b launch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlaunch_mid_p launch_d launch_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlaunch_mid_n launch_d launch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 14 um of nmos pulls the seven sense gates down in about 160 ps (290 ps into a plain 1.1 pF stand-in);
* the rising edge only ends the sample
xdrive_p0 p launch_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_p1 p launch_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n0 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n1 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n2 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n3 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n4 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n5 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n6 p launch_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CP driver
* three stages from the falling line edge to the rising cp, so the weak line node only sees a small gate
xcp_in_p line_b line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp_in_n line_b line vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp_mid_p line_d line_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp_mid_n line_d line_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp_out_p cp line_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcp_out_n cp line_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cp runs to seven flip-flops, balanced
cwire_cp cp vss 20f

* header gate drivers
* high level
* The clean supply is switched onto the drivers' high level whenever it is present, and the higher of vmon
* and vref takes over while it is missing, so that both headers stay off. A cross-coupled choice of all
* three fails in use, because the three supplies sit within a threshold of each other and the choosing
* devices then pass less than the leakage of the nodes that they feed. The pmos on these nodes are hvt,
* because a standard one leaks about 50 nA/um at fast silicon and 100 C and the node may draw on vref.
xselect_rail upper vref vmon upper sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect_ref upper vmon vref upper sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsupply_missing_p supply_missing vdd upper upper sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupply_missing_n supply_missing vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect_supply high supply_missing vdd high sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_upper high vdd upper high sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level shifter
* cal and its complement from the clean supply pull one side down, the cross-coupled pmos pull the other
* up to the high level; the falling side always leads, so the header going off switches first
xcal_in_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_in_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshift_monitor_n monitor_on cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_reference_n reference_on cal_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_monitor_p monitor_on reference_on high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_reference_p reference_on monitor_on high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drivers
* NAND of the request and vdd on the high level: without vdd both gates go high and both headers are off.
* Weak pull-downs turn each header on slowly and strong pull-ups turn it off fast, so lane 3 never has
* both headers on and shorts vmon to vref. The vdd-gated pull-ups act only while vdd is missing.
xmonitor_p mon_n monitor_on high high sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonitor_off mon_n vdd high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmonitor_n mon_n monitor_on monitor_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmonitor_foot monitor_foot vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_p ref_n reference_on high high sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference_off ref_n vdd high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_n ref_n reference_on reference_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_foot reference_foot vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clock_buffers
