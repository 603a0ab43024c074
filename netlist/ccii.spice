* ----------------------------------------------------------------------
* ccii.spice
* Second-generation current conveyor, class-AB output
* ----------------------------------------------------------------------

.subckt ccii VDD VSS Y FB X Z nb pb nc pc en enb

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

* tail
xmt     tail  nb    VSS   VSS  sg13_hv_nmos  w=40u l=4u ng=10         as=8.8p ad=7.6p ps=52.4u pd=43.8u                    ; ten nb units, 10 uA tail

* input pair
* The pair cascodes take their gate from the mirror gate MG, one PMOS drop below VDD,
* so the pair drains stay level without a separate bias line.
* Each half of the pair is four parts of three fingers, drawn in the order ABBA BAAB
* so both halves share one centroid. The first part keeps the name xm1 or xm2, so a
* probe of its gm over gds still reads the pair's.
xm1     s1    Y     tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; 240 um2 in all for 0.64 mV pair sigma
xm1_2   s1    Y     tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; part of xm1
xm1_3   s1    Y     tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; part of xm1
xm1_4   s1    Y     tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; part of xm1
xm2     s2    FB    tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; matches xm1
xm2_2   s2    FB    tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; part of xm2
xm2_3   s2    FB    tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; part of xm2
xm2_4   s2    FB    tail  VSS  sg13_hv_nmos  w=30u l=2u ng=3          as=7.2p ad=7.2p ps=41.44u pd=41.44u                  ; part of xm2
xm1c    GP    MG    s1    VSS  sg13_hv_nmos  w=40u l=1u ng=4          as=10.6p ad=7.6p ps=62.12u pd=41.52u                 ; lifts first-stage gain past 80 dB
xm2c    MG    MG    s2    VSS  sg13_hv_nmos  w=40u l=1u ng=4          as=10.6p ad=7.6p ps=62.12u pd=41.52u                 ; matches xm1c

* cascoded mirror load
xm3     m3    MG    VDD   VDD  sg13_hv_pmos  w=40u l=4u ng=5          as=8.8p ad=8.8p ps=50.2u pd=50.2u                    ; pb density at 5 uA, drain held by pc
xm4     m4    MG    VDD   VDD  sg13_hv_pmos  w=40u l=4u ng=5          as=8.8p ad=8.8p ps=50.2u pd=50.2u                    ; matches xm3
xm3c    MG    pc    m3    VDD  sg13_hv_pmos  w=40u l=1u ng=5          as=8.8p ad=8.8p ps=50.2u pd=50.2u                    ; pc density at 5 uA
xm4c    GP    pc    m4    VDD  sg13_hv_pmos  w=40u l=1u ng=5          as=8.8p ad=8.8p ps=50.2u pd=50.2u                    ; matches xm3c

* ----------------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------------

* feed of the floating pair
xmtp    tp1   pb    VDD   VDD  sg13_hv_pmos  w=8u l=4u ng=1           as=2.72p ad=2.72p ps=16.68u pd=16.68u                ; pb unit, 1 uA feed
xmtpc   GP    pc    tp1   VDD  sg13_hv_pmos  w=8u l=1u ng=1           as=2.72p ad=2.72p ps=16.68u pd=16.68u                ; pc unit
xmbn    bn1   nb    VSS   VSS  sg13_hv_nmos  w=4u l=4u ng=1           as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; nb unit, 1 uA feed
xmbnc   GN    nc    bn1   VSS  sg13_hv_nmos  w=4u l=1u ng=1           as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; nc unit

* floating pair
xmfp    GN    VBP   GP    VDD  sg13_hv_pmos  w=10u l=2u ng=1          as=3.4p ad=3.4p ps=20.68u pd=20.68u                  ; 0.5 uA at rest
xmfn    GP    VBN   GN    VSS  sg13_hv_nmos  w=5u l=2u ng=1           as=1.7p ad=1.7p ps=10.68u pd=10.68u                  ; 0.5 uA at rest

* NMOS gate stack
xmsp    VBN   pb    VDD   VDD  sg13_hv_pmos  w=8u l=4u ng=1           as=2.72p ad=2.72p ps=16.68u pd=16.68u                ; pb unit
xmdn2   VBN   VBN   vn1   VSS  sg13_hv_nmos  w=10u l=2u ng=2          as=3.4p ad=1.9p ps=21.36u pd=10.76u                  ; twice xmfn, at twice its current
xmdn1   vn1   vn1   VSS   VSS  sg13_hv_nmos  w=10u l=15u ng=1         as=3.4p ad=3.4p ps=20.68u pd=20.68u                  ; half of xmon, sets Iq = 2 uA

* PMOS gate stack
xmsn    VBP   nb    VSS   VSS  sg13_hv_nmos  w=4u l=4u ng=1           as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; nb unit
xmdp2   VBP   VBP   vp1   VDD  sg13_hv_pmos  w=20u l=2u ng=2          as=6.8p ad=3.8p ps=41.36u pd=20.76u                  ; twice xmfp, at twice its current
xmdp1   vp1   vp1   VDD   VDD  sg13_hv_pmos  w=25u l=6u ng=5          as=5.5p ad=5.5p ps=32.2u pd=32.2u                    ; half of xmop, sets Iq = 2 uA

* ----------------------------------------------------------------------
* Output stage and Z copies
* ----------------------------------------------------------------------

* cascode lines
* Both lines put the inner drains one diode drop from the rail, deeper than nc and pc,
* because the output devices run in strong inversion so that GP and GN clear their feeds.
xmln    ncl   pb    VDD   VDD  sg13_hv_pmos  w=8u l=4u ng=1           as=2.72p ad=2.72p ps=16.68u pd=16.68u                ; pb unit
xmlnc   ncl   ncl   ln1   VSS  sg13_hv_nmos  w=4u l=1u ng=1           as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; nc unit shape
xmlnd   ln1   ln1   VSS   VSS  sg13_hv_nmos  w=4u l=4u ng=1           as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; inner drain one Vgs above rail
xmlp    pcl   nb    VSS   VSS  sg13_hv_nmos  w=4u l=4u ng=1           as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; nb unit
xmlpc   pcl   pcl   lp1   VDD  sg13_hv_pmos  w=8u l=1u ng=1           as=2.72p ad=2.72p ps=16.68u pd=16.68u                ; pc unit shape
xmlpd   lp1   lp1   VDD   VDD  sg13_hv_pmos  w=16u l=4u ng=1          as=5.44p ad=5.44p ps=32.68u pd=32.68u                ; inner drain one Vgs above rail

* output at X
xmop    xp    GP    VDD   VDD  sg13_hv_pmos  w=50u l=6u ng=5          as=11p ad=11p ps=62.2u pd=62.2u                      ; 300 um2, Vsg keeps GP below its ceiling
xmopc   X     pcl   xp    VDD  sg13_hv_pmos  w=64u l=1u ng=4          as=16.96p ad=12.16p ps=98.12u pd=65.52u              ; low Vdsat at 16 uA peaks
xmonc   X     ncl   xn    VSS  sg13_hv_nmos  w=32u l=1u ng=4          as=8.48p ad=6.08p ps=50.12u pd=33.52u                ; low Vdsat at 16 uA peaks
xmon    xn    GN    VSS   VSS  sg13_hv_nmos  w=20u l=15u ng=2         as=6.8p ad=3.8p ps=41.36u pd=20.76u                  ; 300 um2, Vgs keeps GN above its floor

* copies at Z
xmzp    zp    GP    VDD   VDD  sg13_hv_pmos  w=50u l=6u ng=5          as=11p ad=11p ps=62.2u pd=62.2u                      ; copy of xmop
xmzpc   Z     pcl   zp    VDD  sg13_hv_pmos  w=64u l=1u ng=4          as=16.96p ad=12.16p ps=98.12u pd=65.52u              ; copy of xmopc
xmznc   Z     ncl   zn    VSS  sg13_hv_nmos  w=32u l=1u ng=4          as=8.48p ad=6.08p ps=50.12u pd=33.52u                ; copy of xmonc
xmzn    zn    GN    VSS   VSS  sg13_hv_nmos  w=20u l=15u ng=2         as=6.8p ad=3.8p ps=41.36u pd=20.76u                  ; copy of xmon

* Miller compensation
* Each nulling resistor is six straight 50 um units in series, so it is drawn without
* bends. The six units read 0.45% above the one 300 um resistor, from their end contacts.
xrzp1   GP    rzp_1 VSS        rppd          w=1u l=50u                                                                    ; 78 kohm in all, zero in the left half-plane
xrzp2   rzp_1 rzp_2 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzp3   rzp_2 rzp_3 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzp4   rzp_3 rzp_4 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzp5   rzp_4 rzp_5 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzp6   rzp_5 cp    VSS        rppd          w=1u l=50u                                                                    ; series unit
xccp    cp    X                cap_cmim      w=36.5u l=36.5u                                                               ; 2 pF
xrzn1   GN    rzn_1 VSS        rppd          w=1u l=50u                                                                    ; 78 kohm in all, zero in the left half-plane
xrzn2   rzn_1 rzn_2 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzn3   rzn_2 rzn_3 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzn4   rzn_3 rzn_4 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzn5   rzn_4 rzn_5 VSS        rppd          w=1u l=50u                                                                    ; series unit
xrzn6   rzn_5 cn    VSS        rppd          w=1u l=50u                                                                    ; series unit
xccn    cn    X                cap_cmim      w=36.5u l=36.5u                                                               ; 2 pF

* gate coupling
* Carries the loop signal from GP to GN above the floating pair's own pole, which
* otherwise costs about 20 degrees of margin when the NMOS output carries the signal.
xcb     GP    GN               cap_cmim      w=36.5u l=36.5u                                                               ; 2 pF

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

* The pair cascode gates follow MG to VDD. The tail is off, so no current flows.
xmpd1   GP    en    VDD   VDD  sg13_hv_pmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage
xmpd2   GN    enb   VSS   VSS  sg13_hv_nmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage
xmpd3   VBP   en    VDD   VDD  sg13_hv_pmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage
xmpd4   VBN   enb   VSS   VSS  sg13_hv_nmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage
xmpd5   MG    en    VDD   VDD  sg13_hv_pmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage
xmpd7   ncl   enb   VSS   VSS  sg13_hv_nmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage
xmpd8   pcl   en    VDD   VDD  sg13_hv_pmos  w=2u l=1u ng=1           as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; switch, L for leakage

.ends ccii
