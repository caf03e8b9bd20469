.subckt ks_rnet RSP SA SB VOUT VSS

* R1A, range 0, at the centre of the row
* 5 kOhm unit, 2.4 um x 46 um: about 110 um^2 for sigma(R) below 0.23 %
XR1A RSP SA VSS rppd w=2.4u l=46u b=0

* R1B, range 1, five units in parallel for 1 kOhm
* Row places -4, -2, -1, +3, +4 from the centre, so its centroid is R1A's.
XR1B_1 RSP SB VSS rppd w=2.4u l=46u b=0
XR1B_2 RSP SB VSS rppd w=2.4u l=46u b=0
XR1B_3 RSP SB VSS rppd w=2.4u l=46u b=0
XR1B_4 RSP SB VSS rppd w=2.4u l=46u b=0
XR1B_5 RSP SB VSS rppd w=2.4u l=46u b=0

* R2, twenty units from VOUT to VSS, ten either side of the centre group
XR2_01 VOUT r2_01 VSS rppd w=2.4u l=46u b=0
XR2_02 r2_01 r2_02 VSS rppd w=2.4u l=46u b=0
XR2_03 r2_02 r2_03 VSS rppd w=2.4u l=46u b=0
XR2_04 r2_03 r2_04 VSS rppd w=2.4u l=46u b=0
XR2_05 r2_04 r2_05 VSS rppd w=2.4u l=46u b=0
XR2_06 r2_05 r2_06 VSS rppd w=2.4u l=46u b=0
XR2_07 r2_06 r2_07 VSS rppd w=2.4u l=46u b=0
XR2_08 r2_07 r2_08 VSS rppd w=2.4u l=46u b=0
XR2_09 r2_08 r2_09 VSS rppd w=2.4u l=46u b=0
XR2_10 r2_09 r2_10 VSS rppd w=2.4u l=46u b=0
XR2_11 r2_10 r2_11 VSS rppd w=2.4u l=46u b=0
XR2_12 r2_11 r2_12 VSS rppd w=2.4u l=46u b=0
XR2_13 r2_12 r2_13 VSS rppd w=2.4u l=46u b=0
XR2_14 r2_13 r2_14 VSS rppd w=2.4u l=46u b=0
XR2_15 r2_14 r2_15 VSS rppd w=2.4u l=46u b=0
XR2_16 r2_15 r2_16 VSS rppd w=2.4u l=46u b=0
XR2_17 r2_16 r2_17 VSS rppd w=2.4u l=46u b=0
XR2_18 r2_17 r2_18 VSS rppd w=2.4u l=46u b=0
XR2_19 r2_18 r2_19 VSS rppd w=2.4u l=46u b=0
XR2_20 r2_19 VSS VSS rppd w=2.4u l=46u b=0

* DUMMIES
* Two at the row's ends. Three inside the centre group, at -3, +1 and +2, because 26 units
* cannot all share the centroid of one unit at the centre without an odd count of fillers.
XD1 VSS VSS VSS rppd w=2.4u l=46u b=0
XD2 VSS VSS VSS rppd w=2.4u l=46u b=0
XD3 VSS VSS VSS rppd w=2.4u l=46u b=0
XD4 VSS VSS VSS rppd w=2.4u l=46u b=0
XD5 VSS VSS VSS rppd w=2.4u l=46u b=0

.ends ks_rnet
