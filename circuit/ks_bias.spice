.subckt ks_bias VRAIL EN VBN VBC PD PDB RUN VSS

* EN INPUT WITH HYSTERESIS
XMEP en_bar EN VRAIL VRAIL sg13_hv_pmos w=0.5u l=10u ng=1 ; long, 14 nA crowbar at EN 3.0 V on 3.6 V, ff 125 C
XMEN en_bar EN VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 ; kn/kp about 6, VT- 1.09 V at 3.0 V
XMEH en_bar en_buf VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u ng=1 ; weak hold, VT+ 1.61 V at 3.6 V

* BUFFERS TO PD AND PDB
XMB1P en_buf en_bar VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum length, 2:1 for PMOS strength
XMB1N en_buf en_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum length
XMB2P PD en_buf VRAIL VRAIL sg13_hv_pmos w=2u l=0.45u ng=1 ; PD drives switch gates here and in the core
XMB2N PD en_buf VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMB2P
XMB3P PDB PD VRAIL VRAIL sg13_hv_pmos w=4u l=0.45u ng=1 ; PDB drives the pull-ups of vbp and AMP
XMB3N PDB PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; as XMB3P

* BETA MULTIPLIER
XMP1 VBN vbp VRAIL VRAIL sg13_hv_pmos w=2u l=4u ng=1 ; 2.5 uA at VSG 1.25 V, tt
XMP2 vbp vbp VRAIL VRAIL sg13_hv_pmos w=2u l=4u ng=1 ; as XMP1
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; the core's unit, 2.5 uA at VGS 0.92 V
XMN2A vbp VBN degen VSS sg13_hv_nmos w=2u l=4u ng=1 ; K = 4 units
XMN2B vbp VBN degen VSS sg13_hv_nmos w=2u l=4u ng=1 ; K unit
XMN2C vbp VBN degen VSS sg13_hv_nmos w=2u l=4u ng=1 ; K unit
XMN2D vbp VBN degen VSS sg13_hv_nmos w=2u l=4u ng=1 ; K unit
XRB1 degen rb1 VSS rppd w=1u l=20u b=0 ; 11 x 5.24 kOhm, 0.144 V at 2.5 uA and K = 4
XRB2 rb1 rb2 VSS rppd w=1u l=20u b=0 ; RB segment
XRB3 rb2 rb3 VSS rppd w=1u l=20u b=0 ; RB segment
XRB4 rb3 rb4 VSS rppd w=1u l=20u b=0 ; RB segment
XRB5 rb4 rb5 VSS rppd w=1u l=20u b=0 ; RB segment
XRB6 rb5 rb6 VSS rppd w=1u l=20u b=0 ; RB segment
XRB7 rb6 rb7 VSS rppd w=1u l=20u b=0 ; RB segment
XRB8 rb7 rb8 VSS rppd w=1u l=20u b=0 ; RB segment
XRB9 rb8 rb9 VSS rppd w=1u l=20u b=0 ; RB segment
XRB10 rb9 rb10 VSS rppd w=1u l=20u b=0 ; RB segment
XRB11 rb10 VSS VSS rppd w=1u l=20u b=0 ; RB segment

* CASCODE BIAS
* RC sits under the replica's source, so the replica has the same body bias as a core cascode
* and the lower unit's VDS equals the drop across RC.
XMP3 VBC vbp VRAIL VRAIL sg13_hv_pmos w=2u l=4u ng=1 ; as XMP1
XMC VBC VBC replica VSS sg13_hv_nmos w=2u l=4u ng=1 ; the core's cascode unit
XRC1 replica rc1 VSS rppd w=0.5u l=40u b=0 ; 10 x 20.8 kOhm, VDS - VDSsat 190 mV at ss -40 C
XRC2 rc1 rc2 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC3 rc2 rc3 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC4 rc3 rc4 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC5 rc4 rc5 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC6 rc5 rc6 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC7 rc6 rc7 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC8 rc7 rc8 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC9 rc8 rc9 VSS rppd w=0.5u l=40u b=0 ; RC segment
XRC10 rc9 VSS VSS rppd w=0.5u l=40u b=0 ; RC segment

* START-UP
* XMSP holds the start node high while VBC is dead, so the inject device pulls vbp down at DC
* as well as on an EN edge. In power-down the node also sits at the rail, with XMSE and XMSD
* off, so it draws no current and the inject device acts as soon as PDB rises.
* It is one device, because a series stack of the same current cost the DC decks their
* direct Newton solve.
XMSP start VBC VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u ng=1 ; VBC throttles it to 0.12 to 0.56 uA once the bias runs
XMSI vbp start inject VSS sg13_hv_nmos w=0.3u l=6u ng=1 ; weak, limits the overshoot on an EN edge
XMSE inject PDB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; enable, not limiting
XMSD start VBN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; holds the start node below 10 mV against XMSP while the bias runs

* POWER-DOWN
XMQP vbp PDB VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum length, never in a current path
XMQN1 VBN PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMQP
XMQN2 VBC PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMQP

* WAKE-UP DELAY
* A 1.25 uA copy of the bias charges 1.35 pF to the inverter's threshold, so RUN rises about
* 1.2 us after EN at tt and the delay tracks the tail current that settles X. With 0.86 pF RUN
* came 0.6 us after EN at fs_hot, before the slow PMOS mirror had settled, and the release
* carried VOUT to 7.7 %FS above its final value at 1 % of full scale.
XMRC rc vbp VRAIL VRAIL sg13_hv_pmos w=1u l=4u ng=1 ; half of XMP1
XCRD rc VSS cap_cmim w=30u l=30u
XMRR rc PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; empties the capacitor in power-down
XMR1P rcb rc VRAIL VRAIL sg13_hv_pmos w=0.5u l=2u ng=1 ; long, limits the crowbar on the slow ramp
XMR1N rcb rc VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; as XMR1P
XMR2P RUN rcb VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMR2N RUN rcb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
XCW1 en_bar VSS cparasitic c=3f
XCW2 en_buf VSS cparasitic c=3f
XCW3 vbp VSS cparasitic c=5f
XCW4 degen VSS cparasitic c=5f
XCW5 replica VSS cparasitic c=3f
XCW6 start VSS cparasitic c=3f
XCW7 inject VSS cparasitic c=2f
XCW8 rcb VSS cparasitic c=3f
XCW9 RUN VSS cparasitic c=10f
.ends
