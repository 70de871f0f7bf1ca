# Design notes

Each entry is a design failure met while building skimrail, with its cause and the fix taken.

## Rail steps inside the power window

The first draft of the system bench placed the rail steps one microsecond early, because it took the first
launch to come one cycle after reset release. The sequencer's release passes through two flip-flops and a full
phase count, so the first launch comes 220 ns after release plus one sample (1.22 us in the bench), and the
step to 1.60 V fell inside the last sample of the power window. The steps now come 0.58 us after launches 14,
17, 20 and so on, which an Icarus run of the sequencer alone placed at 15.22, 18.22 and 21.22 us.
