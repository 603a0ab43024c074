* ----------------------------------------------------------------------
* mirror_bank.spice
* Steering pair, class-B mirrors and standing-current cancellation
* ----------------------------------------------------------------------

.subckt mirror_bank VDD VSS VCM Z HP HN FW nb pb nc pc en enb

* ----------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------

xsteerp      a        sp       Z        VDD  sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u       ; about 0.3 V of Vsg from 20 nA to 15 uA
xsteern      b        sn       Z        VSS  sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        ; about 0.3 V of Vgs from 20 nA to 15 uA

* ----------------------------------------------------------------------
* Steering gate replicas
* ----------------------------------------------------------------------

* Each replica is 300 steering devices in parallel at 1 uA, so each steering
* device carries about 4 nA with Z at VCM. Both replica currents pass through VCM
* in series and cancel there.
xprepn       prepn_m  pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, replica current
xprepnc      sn       pc       prepn_m  VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit
xrepn        sn       sn       VCM      VSS  sg13_hv_nmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u     ; 300 steering devices in 10 um fingers
xrepp        sp       sp       VCM      VDD  sg13_hv_pmos w=2400u l=0.45u ng=80 as=465p ad=456p ps=2491u pd=2430u   ; 300 steering devices in 30 um fingers
xrepps       sp       nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; Io unit of two 2 um fingers, uncascoded because sp is near 0.4 V

* ----------------------------------------------------------------------
* Io reference
* ----------------------------------------------------------------------

* One pb unit sets Io for the whole bank. Every Io source and sink is mirrored
* from the two local diodes below, which run in strong inversion with more area
* than the bias cell's units, so each cancellation matches the standing current
* that it cancels to about 0.5 %.
xpref        pref_m   pb       VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pb unit, 1 uA reference
xprefc       nio      pc       pref_m   VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit
xnio         nio_m    nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u      ; Io unit, diode, gm/Id near 6 for matching, two halves
xnioc        nio      nc       nio_m    VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnpio        npio_m   nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u      ; Io unit, feeds the PMOS diode, two halves
xnpioc       pio      nc       npio_m   VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xpio         pio_m    pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, diode, gm/Id near 5 for matching
xpioc        pio      pc       pio_m    VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit

* ----------------------------------------------------------------------
* Mirror cascode lines
* ----------------------------------------------------------------------

* Both lines draw their current from pb and nb directly, not from the end of the
* Io chain, so they come up beside nio and the first release step is not held back.
xpncas       pncas_m  pb       VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pb unit, 1 uA straight from the reference
xpncasc      ncas     pc       pncas_m  VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit
xncasd       ncas     ncas     VSS      VSS  sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; weak diode, bottom Vds clear of triode at 16 uA, slow
xnpcas       npcas_m  nb       VSS      VSS  sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nb unit, 1 uA straight from the reference
xnpcasc      pcas     nc       npcas_m  VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xpcasd       pcas     pcas     VDD      VDD  sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; weak diode, sets the P mirror bottom Vds

* ----------------------------------------------------------------------
* CM1, NMOS, A to CM3
* ----------------------------------------------------------------------

* The output branch carries upper cascodes on VCM. With cm3in near VDD, a single
* cascode at 2.6 V Vds added 0.2 % of hot-carrier drain current at the fast corner.
xpa          pa_m     pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, standing Io into A
xpac         a        pc       pa_m     VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit
xcm1in1      cm1in_m  a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1in2      cm1in_m  a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1in3      cm1in_m  a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1in4      cm1in_m  a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1inc1     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1inc2     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1inc3     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1inc4     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1out1     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1out2     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1out3     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1out4     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1outc1    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1outc2    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1outc3    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1outc4    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 cascode unit
xcm1outt1    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 upper cascode unit
xcm1outt2    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 upper cascode unit
xcm1outt3    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 upper cascode unit
xcm1outt4    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM1 upper cascode unit

* ----------------------------------------------------------------------
* CM3, PMOS, to HP and FW
* ----------------------------------------------------------------------

xcm3in1      cm3in_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3in2      cm3in_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3in3      cm3in_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3in4      cm3in_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3inc1     cm3in    pcas     cm3in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3inc2     cm3in    pcas     cm3in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3inc3     cm3in    pcas     cm3in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3inc4     cm3in    pcas     cm3in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3hp1      cm3hp_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3hp2      cm3hp_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3hp3      cm3hp_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3hp4      cm3hp_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3hpc1     HP       pcas     cm3hp_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3hpc2     HP       pcas     cm3hp_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3hpc3     HP       pcas     cm3hp_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3hpc4     HP       pcas     cm3hp_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3fw1      cm3fw_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3fw2      cm3fw_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3fw3      cm3fw_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3fw4      cm3fw_m  cm3in    VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM3 unit, moderate inversion at Io
xcm3fwc1     FW       pcas     cm3fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3fwc2     FW       pcas     cm3fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3fwc3     FW       pcas     cm3fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit
xcm3fwc4     FW       pcas     cm3fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM3 cascode unit

* ----------------------------------------------------------------------
* CM2, PMOS, B to FW and CM4
* ----------------------------------------------------------------------

xnb          nb_m     nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u      ; Io unit, standing Io out of B, two halves
xnbc         nb_t     nc       nb_m     VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnbt         b        VCM      nb_t     VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; upper cascode on VCM, keeps xnbc below 1.5 V
xcm2in1      cm2in_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2in2      cm2in_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2in3      cm2in_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2in4      cm2in_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2inc1     b        pcas     cm2in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2inc2     b        pcas     cm2in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2inc3     b        pcas     cm2in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2inc4     b        pcas     cm2in_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2fw1      cm2fw_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2fw2      cm2fw_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2fw3      cm2fw_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2fw4      cm2fw_m  b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2fwc1     FW       pcas     cm2fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2fwc2     FW       pcas     cm2fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2fwc3     FW       pcas     cm2fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2fwc4     FW       pcas     cm2fw_m  VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2out1     cm2out_m b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2out2     cm2out_m b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2out3     cm2out_m b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2out4     cm2out_m b        VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; CM2 unit, moderate inversion at Io
xcm2outc1    cm4in    pcas     cm2out_m VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2outc2    cm4in    pcas     cm2out_m VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2outc3    cm4in    pcas     cm2out_m VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit
xcm2outc4    cm4in    pcas     cm2out_m VDD  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM2 cascode unit

* ----------------------------------------------------------------------
* CM4, NMOS, to HN
* ----------------------------------------------------------------------

xcm4in1      cm4in_m  cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4in2      cm4in_m  cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4in3      cm4in_m  cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4in4      cm4in_m  cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4inc1     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4inc2     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4inc3     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4inc4     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4out1     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4out2     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4out3     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4out4     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4outc1    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4outc2    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4outc3    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit
xcm4outc4    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; CM4 cascode unit

* ----------------------------------------------------------------------
* Cancellation sources
* ----------------------------------------------------------------------

xnhp         nhp_m    nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u      ; Io unit, Io out of HP, two halves
xnhpc        HP       nc       nhp_m    VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnfw1        nfw1_m   nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u      ; Io unit, Io out of FW, two halves
xnfw1c       FW       nc       nfw1_m   VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnfw2        nfw2_m   nio      VSS      VSS  sg13_hv_nmos w=4u l=16u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u      ; Io unit, Io out of FW, two halves
xnfw2c       FW       nc       nfw2_m   VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xphn         phn_m    pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, Io into HN
xphnc        HN       pc       phn_m    VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

xoffnio      nio      enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffpio      pio      en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffncas     ncas     enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffpcas     pcas     en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffa        a        enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffcm4in    cm4in    enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffb        b        en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffcm3in    cm3in    en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffsp       sp       enb      VCM      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; holds sp at VCM
xoffsn       sn       en       VCM      VDD  sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; holds sn at VCM

* ----------------------------------------------------------------------
* Wake-up: outputs held at VCM until hold falls
* ----------------------------------------------------------------------

* Each hold carries the cancellation and mirror currents while the bank wakes, and
* the 10 kohm loads stay in parallel, so short transmission gates suffice.
xholdhpn     HP       hold     VCM      VSS  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; short for little channel charge on release
xholdhpp     HP       holdn    VCM      VDD  sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xholdhnn     HN       hold     VCM      VSS  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; short for little channel charge on release
xholdhnp     HN       holdn    VCM      VDD  sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xholdfwn     FW       hold     VCM      VSS  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; short for little channel charge on release
xholdfwp     FW       holdn    VCM      VDD  sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------
* Wake-up step 1: lines sensed at their levels
* ----------------------------------------------------------------------

* Each line is copied by a device of its own diode's shape and compared with half
* its current from pb or nb. In power-down each sense node is reset to not-up.
xsnio        snio     nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; copy of xnio, Io at its level
xsniop       snio     pb       VDD      VDD  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; half a pb unit, trips at half of Io
xsnior       snio     en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset
xsncas       sncas    ncas     VSS      VSS  sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; copy of xncasd
xsncasp      sncas    pb       VDD      VDD  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; half a pb unit
xsncasr      sncas    en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset
xspio        spio     pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; copy of xpio, Io at its level
xspion       spio     nb       VSS      VSS  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; half an nb unit
xspior       spio     enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset
xspcas       spcas    pcas     VDD      VDD  sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; copy of xpcasd
xspcasn      spcas    nb       VSS      VSS  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; half an nb unit
xspcasr      spcas    enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset

* lines_ok
xniop        niook    snio     VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; logic, L of 1 um for low leakage
xnion        niook    snio     VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncasp       ncasok   sncas    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncasn       ncasok   sncas    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlinep1      linesb   niook    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlinep2      linesb   ncasok   VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlinep3      linesb   spio     VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlinep4      linesb   spcas    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlinen1      linesb   niook    line1    VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlinen2      line1    ncasok   line2    VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlinen3      line2    spio     line3    VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlinen4      line3    spcas    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Wake-up step 1: conveyor settling time
* ----------------------------------------------------------------------

* X is not compared with IN: a window of a few mV closes each time a 20 mV input
* crosses VCM before the conveyor has started, and a settled X trails a 150 mV
* input by up to 9 mV. The conveyor's settling is covered by a delay instead.
* Released at the positive peak, Z can reach its level only once the Io chain
* has slewed the PMOS steering replica's gate sp about 1 V down, so the delay
* runs from the Io chain's own current and starts with it. The timing gate is
* held in inversion by VDD, so its capacitance holds from tm = 0, where a gate
* on tm has almost none below its threshold.
xtmsrc       tm       pio      VDD      VDD  sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; a quarter Io unit, starts with the Io chain
xtmrst       tm       enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset
xtmcap       tm       VDD      tm       VSS  sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; gate on VDD, inverted over the whole ramp
xtmp         tmb      tm       VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmn         tmb      tm       VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rel1 = lines_ok and the delay done, which arms step 2
xrelp1       rel1_p   linesb   VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrelp2       rel1     tmb      rel1_p   VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreln1       rel1     linesb   VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreln2       rel1     tmb      VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrelbp       rel1b    rel1     VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrelbn       rel1b    rel1     VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Wake-up step 2: B, cm3in and cm4in sensed at their standing levels
* ----------------------------------------------------------------------

* Two mirror units on each gate carry Io/2 at the standing level against Io/4
* from nio or pio. Every sense node is reset to not-settled until rel1.
xsb          sb       b        VDD      VDD  sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; two CM2 units, Io/2 at the standing level
xsbn         sb       nio      VSS      VSS  sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; a quarter Io unit, trips at half the standing level
xsbr         sb       rel1b    VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset
xscm3        scm3     cm3in    VDD      VDD  sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=17.36u pd=8.76u      ; two CM3 units
xscm3n       scm3     nio      VSS      VSS  sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; a quarter Io unit
xscm3r       scm3     rel1b    VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset
xscm4        scm4     cm4in    VSS      VSS  sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; two CM4 units
xscm4p       scm4     pio      VDD      VDD  sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; a quarter Io unit
xscm4r       scm4     rel1     VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; reset

* hold = not (sb and scm3 and not scm4)
xcm4okp      cm4ok    scm4     VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; logic, L of 1 um for low leakage
xcm4okn      cm4ok    scm4     VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetp1       hold     sb       VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetp2       hold     scm3     VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetp3       hold     cm4ok    VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetn1       hold     sb       set1     VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn2       set1     scm3     set2     VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn3       set2     cm4ok    VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdbp      holdn    hold     VDD      VDD  sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdbn      holdn    hold     VSS      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Matched unit groups
* ----------------------------------------------------------------------

* Each group below is one set of identical units for one common-centroid row.
*   N mirror units (4/8 with 16/2 cascode): xcm1in1-4, xcm1out1-4, xcm4in1-4, xcm4out1-4
*   P mirror units (8/4 with 16/2 cascode): xcm3in1-4, xcm3hp1-4, xcm3fw1-4,
*                                           xcm2in1-4, xcm2fw1-4, xcm2out1-4
*   N Io units (4/16 of two 2 um fingers,   xnio, xnpio, xnb, xnhp, xnfw1, xnfw2, each
*   with 4/1 cascode):                      drawn as two 2/16 halves, and xrepps without
*                                           its cascode
*   P Io units (4/8 with 8/1 cascode):      xpio, xpa, xphn, xprepn
* The reference xpref, the cascode-line feeds xpncas and xnpcas, the upper
* cascodes (xcm1outt1-4, xnbt), the weak cascode-line diodes and the wake-up
* devices need no matching.

.ends mirror_bank
