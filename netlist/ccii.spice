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
xm1     s1    Y     tail  VSS  sg13_hv_nmos  w=120u l=2u ng=12        as=25.8p ad=22.8p ps=145.16u pd=124.56u              ; 240 um2 for 0.64 mV pair sigma
xm2     s2    FB    tail  VSS  sg13_hv_nmos  w=120u l=2u ng=12        as=25.8p ad=22.8p ps=145.16u pd=124.56u              ; matches xm1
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
xrzp    GP    cp    VSS        rppd          w=1u l=300u                                                                   ; 78 kohm, zero in the left half-plane
xccp    cp    X                cap_cmim      w=36.5u l=36.5u                                                               ; 2 pF
xrzn    GN    cn    VSS        rppd          w=1u l=300u                                                                   ; 78 kohm, zero in the left half-plane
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

* ----------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------

xcw_tail tail  VSS              cparasitic    c=10f
xcw_s1   s1    VSS              cparasitic    c=5f
xcw_s2   s2    VSS              cparasitic    c=5f
xcw_MG   MG    VSS              cparasitic    c=10f
xcw_m3   m3    VSS              cparasitic    c=3f
xcw_m4   m4    VSS              cparasitic    c=3f
xcw_GP   GP    VSS              cparasitic    c=20f
xcw_GN   GN    VSS              cparasitic    c=20f
xcw_VBP  VBP   VSS              cparasitic    c=10f
xcw_VBN  VBN   VSS              cparasitic    c=10f
xcw_xp   xp    VSS              cparasitic    c=5f
xcw_xn   xn    VSS              cparasitic    c=5f
xcw_zp   zp    VSS              cparasitic    c=5f
xcw_zn   zn    VSS              cparasitic    c=5f
xcw_X    X     VSS              cparasitic    c=10f
xcw_Z    Z     VSS              cparasitic    c=10f
xcw_cp   cp    VSS              cparasitic    c=3f
xcw_cn   cn    VSS              cparasitic    c=3f
xcw_ncl  ncl   VSS              cparasitic    c=10f
xcw_pcl  pcl   VSS              cparasitic    c=10f
xcw_tp1  tp1   VSS              cparasitic    c=2f
xcw_bn1  bn1   VSS              cparasitic    c=2f
xcw_vn1  vn1   VSS              cparasitic    c=3f
xcw_vp1  vp1   VSS              cparasitic    c=3f
xcw_ln1  ln1   VSS              cparasitic    c=2f
xcw_lp1  lp1   VSS              cparasitic    c=2f

.ends ccii
