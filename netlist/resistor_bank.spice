* ----------------------------------------------------------------------
* resistor_bank.spice
* Matched rppd input and load resistors, FW gain trim
* ----------------------------------------------------------------------

.subckt resistor_bank VDD VSS VCM X HP HN FWTOP FW TRIM3 TRIM2 TRIM1 TRIM0

* Rin and the HP and HN loads are each four identical 2.5 kohm units in series
* (7 um by 67.15 um, 1880 um2 a resistor), so the load-to-input ratio has a
* sigma near 0.05 %. The FW string is of the same 7 um rppd. The units are
* drawn in two common-centroid rows with a dummy at each end, and the wire
* loads come from the extraction of that layout.

* ----------------------------------------------------------------------
* Rin
* ----------------------------------------------------------------------

xrin1        X        in_1     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit, width for matching
xrin2        in_1     in_2     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit
xrin3        in_2     in_3     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit
xrin4        in_3     VCM      VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit

* ----------------------------------------------------------------------
* HP load
* ----------------------------------------------------------------------

xrhp1        HP       hp_1     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit, width for matching
xrhp2        hp_1     hp_2     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit
xrhp3        hp_2     hp_3     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit
xrhp4        hp_3     VCM      VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit

* ----------------------------------------------------------------------
* HN load
* ----------------------------------------------------------------------

xrhn1        HN       hn_1     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit, width for matching
xrhn2        hn_1     hn_2     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit
xrhn3        hn_2     hn_3     VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit
xrhn4        hn_3     VCM      VSS      rppd w=7u l=67.15u   ; 2.5 kohm unit

* ----------------------------------------------------------------------
* FW string
* ----------------------------------------------------------------------

* The whole FW current flows from FWTOP through 15 segments and the main part
* to VCM, and FW senses tap k, a load of 10 kohm times 1 + 0.004 (k - 8),
* through the tree below. Each piece has about 10 ohm of contact heads, so the
* lengths were set from the model's resistance: tap 8 lies within 0.001 % of
* Rin at tt, and about 0.05 % off at slow and fast, where the heads do not
* track the body.

xrseg15      FWTOP    tap14    VSS      rppd w=7u l=0.81u  ; 40 ohm with its heads, one 0.4 % step
xrseg14      tap14    tap13    VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg13      tap13    tap12    VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg12      tap12    tap11    VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg11      tap11    tap10    VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg10      tap10    tap9     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg9       tap9     tap8     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg8       tap8     tap7     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg7       tap7     tap6     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg6       tap6     tap5     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg5       tap5     tap4     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg4       tap4     tap3     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg3       tap3     tap2     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg2       tap2     tap1     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrseg1       tap1     tap0     VSS      rppd w=7u l=0.81u  ; 0.4 % step
xrfw1        tap0     fw_1     VSS      rppd w=7u l=64.99u ; 2420 ohm unit, tap 8 equal to Rin
xrfw2        fw_1     fw_2     VSS      rppd w=7u l=64.99u ; 2420 ohm unit
xrfw3        fw_2     fw_3     VSS      rppd w=7u l=64.99u ; 2420 ohm unit
xrfw4        fw_3     VCM      VSS      rppd w=7u l=64.99u ; 2420 ohm unit

* ----------------------------------------------------------------------
* Tap tree
* ----------------------------------------------------------------------

* The tap is {not TRIM3, TRIM2, TRIM1, TRIM0}. Level 0 picks between
* neighbouring taps on TRIM0, and level 3 picks the upper half while TRIM3 is
* low, so 0000 reads tap 8. The tree carries no DC current, so the switches'
* on resistance stays out of the gain. Each bit drives its level directly and
* through one inverter on VDD.

* bit inverters
xinv0p       trim0b   TRIM0    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; logic, L of 1 um for low leakage
xinv0n       trim0b   TRIM0    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; logic, L of 1 um for low leakage
xinv1p       trim1b   TRIM1    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; logic, L of 1 um for low leakage
xinv1n       trim1b   TRIM1    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; logic, L of 1 um for low leakage
xinv2p       trim2b   TRIM2    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; logic, L of 1 um for low leakage
xinv2n       trim2b   TRIM2    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; logic, L of 1 um for low leakage
xinv3p       trim3b   TRIM3    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; logic, L of 1 um for low leakage
xinv3n       trim3b   TRIM3    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; logic, L of 1 um for low leakage

* level 0, TRIM0, neighbouring taps
xs0_0an      l1_0     trim0b   tap0     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L, about 4 kohm with its PMOS at slow
xs0_0ap      l1_0     TRIM0    tap0     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_0bn      l1_0     TRIM0    tap1     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_0bp      l1_0     trim0b   tap1     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_1an      l1_1     trim0b   tap2     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_1ap      l1_1     TRIM0    tap2     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_1bn      l1_1     TRIM0    tap3     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_1bp      l1_1     trim0b   tap3     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_2an      l1_2     trim0b   tap4     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_2ap      l1_2     TRIM0    tap4     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_2bn      l1_2     TRIM0    tap5     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_2bp      l1_2     trim0b   tap5     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_3an      l1_3     trim0b   tap6     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_3ap      l1_3     TRIM0    tap6     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_3bn      l1_3     TRIM0    tap7     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_3bp      l1_3     trim0b   tap7     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_4an      l1_4     trim0b   tap8     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_4ap      l1_4     TRIM0    tap8     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_4bn      l1_4     TRIM0    tap9     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_4bp      l1_4     trim0b   tap9     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_5an      l1_5     trim0b   tap10    VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_5ap      l1_5     TRIM0    tap10    VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_5bn      l1_5     TRIM0    tap11    VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_5bp      l1_5     trim0b   tap11    VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_6an      l1_6     trim0b   tap12    VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_6ap      l1_6     TRIM0    tap12    VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_6bn      l1_6     TRIM0    tap13    VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_6bp      l1_6     trim0b   tap13    VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_7an      l1_7     trim0b   tap14    VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_7ap      l1_7     TRIM0    tap14    VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs0_7bn      l1_7     TRIM0    FWTOP    VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs0_7bp      l1_7     trim0b   FWTOP    VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width

* level 1, TRIM1
xs1_0an      l2_0     trim1b   l1_0     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_0ap      l2_0     TRIM1    l1_0     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_0bn      l2_0     TRIM1    l1_1     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_0bp      l2_0     trim1b   l1_1     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_1an      l2_1     trim1b   l1_2     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_1ap      l2_1     TRIM1    l1_2     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_1bn      l2_1     TRIM1    l1_3     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_1bp      l2_1     trim1b   l1_3     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_2an      l2_2     trim1b   l1_4     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_2ap      l2_2     TRIM1    l1_4     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_2bn      l2_2     TRIM1    l1_5     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_2bp      l2_2     trim1b   l1_5     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_3an      l2_3     trim1b   l1_6     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_3ap      l2_3     TRIM1    l1_6     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs1_3bn      l2_3     TRIM1    l1_7     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs1_3bp      l2_3     trim1b   l1_7     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width

* level 2, TRIM2
xs2_0an      l3_0     trim2b   l2_0     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs2_0ap      l3_0     TRIM2    l2_0     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs2_0bn      l3_0     TRIM2    l2_1     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs2_0bp      l3_0     trim2b   l2_1     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs2_1an      l3_1     trim2b   l2_2     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs2_1ap      l3_1     TRIM2    l2_2     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs2_1bn      l3_1     TRIM2    l2_3     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs2_1bp      l3_1     trim2b   l2_3     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width

* level 3, TRIM3, upper half while low
xs3_0an      FW       trim3b   l3_1     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs3_0ap      FW       TRIM3    l3_1     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
xs3_0bn      FW       TRIM3    l3_0     VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, shortest L
xs3_0bp      FW       trim3b   l3_0     VDD  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch, twice the NMOS width
.ends resistor_bank
