.subckt header_pair vmon vref vs mon_n ref_n
* hvt, because an off header can see the whole rail or reference across it, where the standard device
* leaks about 2 uA at fast silicon and 100 C. Eight 6 um fingers give the standard device's 80 ohm on, so
* the drop stays a few mV at the lane current and the lane offsets are unchanged. Each side is one instance,
* drawn as one device with one mismatch draw.
xmonitor vs mon_n vmon monitor_well sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xreference vs ref_n vref reference_well sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* well switches
* each header's n-well follows the higher of its two terminals, so no junction forward-biases whichever of
* the rail and the reference is missing
xmonitor_well_rail monitor_well vs vmon monitor_well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmonitor_well_lane monitor_well vmon vs monitor_well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_well_ref reference_well vs vref reference_well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_well_lane reference_well vref vs reference_well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends header_pair
