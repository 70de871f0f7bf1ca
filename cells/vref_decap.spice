.subckt vref_decap vref vss
* 68 cells of about 1.48 pF, 100 pF in all, hold the middle lane within about 1.5 mV through a 1 kohm
* reference source, since lane 3 draws about 0.15 pC from vref in each calibration sample
xcell0 vref vss vref_decap_cell
xcell1 vref vss vref_decap_cell
xcell2 vref vss vref_decap_cell
xcell3 vref vss vref_decap_cell
xcell4 vref vss vref_decap_cell
xcell5 vref vss vref_decap_cell
xcell6 vref vss vref_decap_cell
xcell7 vref vss vref_decap_cell
xcell8 vref vss vref_decap_cell
xcell9 vref vss vref_decap_cell
xcell10 vref vss vref_decap_cell
xcell11 vref vss vref_decap_cell
xcell12 vref vss vref_decap_cell
xcell13 vref vss vref_decap_cell
xcell14 vref vss vref_decap_cell
xcell15 vref vss vref_decap_cell
xcell16 vref vss vref_decap_cell
xcell17 vref vss vref_decap_cell
xcell18 vref vss vref_decap_cell
xcell19 vref vss vref_decap_cell
xcell20 vref vss vref_decap_cell
xcell21 vref vss vref_decap_cell
xcell22 vref vss vref_decap_cell
xcell23 vref vss vref_decap_cell
xcell24 vref vss vref_decap_cell
xcell25 vref vss vref_decap_cell
xcell26 vref vss vref_decap_cell
xcell27 vref vss vref_decap_cell
xcell28 vref vss vref_decap_cell
xcell29 vref vss vref_decap_cell
xcell30 vref vss vref_decap_cell
xcell31 vref vss vref_decap_cell
xcell32 vref vss vref_decap_cell
xcell33 vref vss vref_decap_cell
xcell34 vref vss vref_decap_cell
xcell35 vref vss vref_decap_cell
xcell36 vref vss vref_decap_cell
xcell37 vref vss vref_decap_cell
xcell38 vref vss vref_decap_cell
xcell39 vref vss vref_decap_cell
xcell40 vref vss vref_decap_cell
xcell41 vref vss vref_decap_cell
xcell42 vref vss vref_decap_cell
xcell43 vref vss vref_decap_cell
xcell44 vref vss vref_decap_cell
xcell45 vref vss vref_decap_cell
xcell46 vref vss vref_decap_cell
xcell47 vref vss vref_decap_cell
xcell48 vref vss vref_decap_cell
xcell49 vref vss vref_decap_cell
xcell50 vref vss vref_decap_cell
xcell51 vref vss vref_decap_cell
xcell52 vref vss vref_decap_cell
xcell53 vref vss vref_decap_cell
xcell54 vref vss vref_decap_cell
xcell55 vref vss vref_decap_cell
xcell56 vref vss vref_decap_cell
xcell57 vref vss vref_decap_cell
xcell58 vref vss vref_decap_cell
xcell59 vref vss vref_decap_cell
xcell60 vref vss vref_decap_cell
xcell61 vref vss vref_decap_cell
xcell62 vref vss vref_decap_cell
xcell63 vref vss vref_decap_cell
xcell64 vref vss vref_decap_cell
xcell65 vref vss vref_decap_cell
xcell66 vref vss vref_decap_cell
xcell67 vref vss vref_decap_cell
.ends vref_decap

.subckt vref_decap_cell vref vss
* nfet gate in inversion, about 1.18 pF
xgate vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mim plate drawn over the gate's footprint, about 0.30 pF at no extra area
xplate vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends vref_decap_cell
