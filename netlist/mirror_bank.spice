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
xrepps       sp       nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, uncascoded because sp is near 0.4 V

* ----------------------------------------------------------------------
* Io reference
* ----------------------------------------------------------------------

* One pb unit sets Io for the whole bank. Every Io source and sink is mirrored
* from the two local diodes below, which run in strong inversion with more area
* than the bias cell's units, so each cancellation matches the standing current
* that it cancels to about 0.5 %.
xpref        pref_m   pb       VDD      VDD  sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pb unit, 1 uA reference
xprefc       nio      pc       pref_m   VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit
xnio         nio_m    nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, diode, gm/Id near 6 for matching
xnioc        nio      nc       nio_m    VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnpio        npio_m   nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, feeds the PMOS diode
xnpioc       pio      nc       npio_m   VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xpio         pio_m    pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, diode, gm/Id near 5 for matching
xpioc        pio      pc       pio_m    VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit

* ----------------------------------------------------------------------
* Mirror cascode lines
* ----------------------------------------------------------------------

xpncas       pncas_m  pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, 1 uA
xpncasc      ncas     pc       pncas_m  VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit
xncasd       ncas     ncas     VSS      VSS  sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; weak diode, bottom Vds clear of triode at 16 uA, slow
xnpcas       npcas_m  nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, 1 uA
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
xcm1inc1     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1inc2     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1inc3     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1inc4     a        ncas     cm1in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1out1     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1out2     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1out3     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1out4     cm1out_m a        VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM1 unit, moderate inversion at Io
xcm1outc1    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1outc2    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1outc3    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1outc4    cm1out_t ncas     cm1out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 cascode unit
xcm1outt1    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 upper cascode unit
xcm1outt2    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 upper cascode unit
xcm1outt3    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 upper cascode unit
xcm1outt4    cm3in    VCM      cm1out_t VSS  sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM1 upper cascode unit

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

xnb          nb_m     nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, standing Io out of B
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
xcm4inc1     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4inc2     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4inc3     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4inc4     cm4in    ncas     cm4in_m  VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4out1     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4out2     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4out3     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4out4     cm4out_m cm4in    VSS      VSS  sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; CM4 unit, moderate inversion at Io
xcm4outc1    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4outc2    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4outc3    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit
xcm4outc4    HN       ncas     cm4out_m VSS  sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u             ; CM4 cascode unit

* ----------------------------------------------------------------------
* Cancellation sources
* ----------------------------------------------------------------------

xnhp         nhp_m    nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, Io out of HP
xnhpc        HP       nc       nhp_m    VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnfw1        nfw1_m   nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, Io out of FW
xnfw1c       FW       nc       nfw1_m   VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xnfw2        nfw2_m   nio      VSS      VSS  sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; Io unit, Io out of FW
xnfw2c       FW       nc       nfw2_m   VSS  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; nc cascode unit
xphn         phn_m    pio      VDD      VDD  sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; Io unit, Io into HN
xphnc        HN       pc       phn_m    VDD  sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              ; pc cascode unit

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

xoffa        a        enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffcm4in    cm4in    enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffnio      nio      enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffpio      pio      en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffncas     ncas     enb      VSS      VSS  sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VSS
xoffb        b        en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffcm3in    cm3in    en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffpcas     pcas     en       VDD      VDD  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; pulls the gate line to VDD
xoffsp       sp       enb      VCM      VSS  sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; holds sp at VCM
xoffsn       sn       en       VCM      VDD  sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; holds sn at VCM

* ----------------------------------------------------------------------
* Matched unit groups
* ----------------------------------------------------------------------

* Each group below is one set of identical units for one common-centroid row.
*   N mirror units (4/8 with 16/2 cascode): xcm1in1-4, xcm1out1-4, xcm4in1-4, xcm4out1-4
*   P mirror units (8/4 with 16/2 cascode): xcm3in1-4, xcm3hp1-4, xcm3fw1-4,
*                                           xcm2in1-4, xcm2fw1-4, xcm2out1-4
*   N Io units (4/16 with 4/1 cascode):     xnio, xnpio, xnb, xnhp, xnfw1, xnfw2,
*                                           xnpcas, and xrepps without its cascode
*   P Io units (4/8 with 8/1 cascode):      xpio, xpa, xphn, xpncas, xprepn
* The reference xpref, the upper cascodes (xcm1outt1-4, xnbt) and the weak
* cascode-line diodes need no matching.

.ends mirror_bank
