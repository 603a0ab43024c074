* ----------------------------------------------------------------------
* bias.spice
* Constant-gm reference, start-up and bias lines
* ----------------------------------------------------------------------

.subckt bias VDD VSS VCM PD en enb nb pb nc pc

* VCM is left unconnected. The cell carries it so that every block has the same pin set.

* ----------------------------------------------------------------------
* Power-down input and inverters
* ----------------------------------------------------------------------

* The input stage is current-starved: with PD at 0.8 VDD its narrow, long PMOS sits
* near its threshold and passes tens of nanoamperes at the fast corner. A stage with
* a keeper or a series diode drew less, but its slow or bistable node left ngspice's
* operating point to the transient fallback in every bench, so it is not used.

xmpdinp  pdinv PD    VDD   VDD   sg13_hv_pmos w=0.5u l=4u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; starved, about 65 nA with PD at 0.8 VDD at fast
xmpdinn  pdinv PD    VSS   VSS   sg13_hv_nmos w=1u   l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; four times the PMOS's W/L
xmpdbp   pdbuf pdinv VDD   VDD   sg13_hv_pmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; logic, L of 1 um for low leakage
xmpdbn   pdbuf pdinv VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; logic, L of 1 um for low leakage

xmpdp1   en    pdbuf VDD   VDD   sg13_hv_pmos w=4u   l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; drives the switch gates of every block
xmpdn1   en    pdbuf VSS   VSS   sg13_hv_nmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; L of 1 um for low leakage
xmpdp2   enb   en    VDD   VDD   sg13_hv_pmos w=4u   l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; drives the switch gates of every block
xmpdn2   enb   en    VSS   VSS   sg13_hv_nmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; L of 1 um for low leakage

* ----------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------

xmref1   refn  refn  VSS   VSS   sg13_hv_nmos w=4u   l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; one nb unit
xmref2a  refp  refn  rs    VSS   sg13_hv_nmos w=8u   l=4u    ng=2 as=2.72p  ad=1.52p  ps=17.4u pd=8.76u  ; K = 4, half of it on each side of xmref1
xmref2b  refp  refn  rs    VSS   sg13_hv_nmos w=8u   l=4u    ng=2 as=2.72p  ad=1.52p  ps=17.4u pd=8.76u  ; K = 4, half of it on each side of xmref1
* The reference resistor is drawn as four straight segments in series. Each head
* adds about 35 ohm, so a segment is 42.795 um where four equal parts of 172 um
* would be 43 um, and the chain keeps the former 44.26 kohm at tt.
xrref1   rs    rs1   VSS         rppd         w=1u   l=42.795u                                            ; 1.0 uA a unit at tt
xrref2   rs1   rs2   VSS         rppd         w=1u   l=42.795u                                            ; 1.0 uA a unit at tt
xrref3   rs2   rs3   VSS         rppd         w=1u   l=42.795u                                            ; 1.0 uA a unit at tt
xrref4   rs3   VSS   VSS         rppd         w=1u   l=42.795u                                            ; 1.0 uA a unit at tt
xmref3   refp  refp  VDD   VDD   sg13_hv_pmos w=20u  l=4u    ng=5 as=4.4p   ad=4.4p   ps=26.2u pd=26.2u  ; 2.5 uA at the pb unit density
xmref4   refn  refp  VDD   VDD   sg13_hv_pmos w=20u  l=4u    ng=5 as=4.4p   ad=4.4p   ps=26.2u pd=26.2u  ; 1:1 with xmref3

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

* fire = NOR(run, enb) is high after a supply ramp and after PD falls, because run
* starts at VSS. xmlatch holds run low until the sense copy outruns it, so the kick
* ends only once the reference itself carries about 2 uA. No gate input rests
* between the rails afterwards, so the start-up draws no static current.

xmsense  run   refp  VDD   VDD   sg13_hv_pmos w=16u  l=4u    ng=4 as=4.24p  ad=3.04p  ps=26.1u pd=17.5u  ; 0.8 of the reference current
xmlatch  run   fire  VSS   VSS   sg13_hv_nmos w=0.3u l=40u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; about 2 uA, below the sense copy in the kick
xmclear  run   enb   VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; rearms the start-up in power-down
xcrun    run   VSS   cap_cmim                 w=10u  l=10u                                              ; 150 fF against the sense copy's coupling on a fast ramp

xmnorp1  nor1  enb   VDD   VDD   sg13_hv_pmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; logic, L of 1 um for low leakage
xmnorp2  fire  run   nor1  VDD   sg13_hv_pmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; logic, L of 1 um for low leakage
xmnorn1  fire  run   VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; logic, L of 1 um for low leakage
xmnorn2  fire  enb   VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; logic, L of 1 um for low leakage
xminvp   fireb fire  VDD   VDD   sg13_hv_pmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; logic, L of 1 um for low leakage
xminvn   fireb fire  VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; logic, L of 1 um for low leakage

* Start-up injection device. It sources about 9 uA into refn while fireb is low,
* and its off rail is VDD.
xmstart  refn  fireb VDD   VDD   sg13_hv_pmos w=1u   l=10u   ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; long to limit the kick

* In weak inversion the loop gain is K, so leakage alone starts the reference a few ms
* after a ramp. xmidle holds refn at VSS while fire is high, which leaves xmstart as
* the only way out of the zero-current state.
xmidle   refn  fire  VSS   VSS   sg13_hv_nmos w=0.3u l=40u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; about 2 uA, a fifth of the kick

* ----------------------------------------------------------------------
* Line nb
* ----------------------------------------------------------------------

xmnbsrc  nb    refp  VDD   VDD   sg13_hv_pmos w=16u  l=4u    ng=4 as=4.24p  ad=3.04p  ps=26.1u pd=17.5u  ; 2 uA, fast enough for 30 unit gates
xmnbcas  nb    nc    nbx   VSS   sg13_hv_nmos w=8u   l=1u    ng=2 as=2.72p  ad=1.52p  ps=17.4u pd=8.76u  ; two cascodes, nbx sits where the units' drains do
xmnbdio  nbx   nb    VSS   VSS   sg13_hv_nmos w=8u   l=4u    ng=2 as=2.72p  ad=1.52p  ps=17.4u pd=8.76u  ; two nb units

* ----------------------------------------------------------------------
* Line nc
* ----------------------------------------------------------------------

* The triode device sets ncx near 0.35 V at tt and tracks the bias current. The wide
* clamp conducts only near 0.4 V at hot, fast corners, so it narrows the spread of
* the unit drains over the corners.

* The mirror bank's wake-up logic kicks nc through its cascodes' gate capacitance,
* about 1.4 mV for a fraction of a nanosecond, 3 to 4 us after PD falls. The gate
* capacitor holds the kick under 1 mV, so nc stays settled once it has settled.

xmncsrc  nc    refp  VDD   VDD   sg13_hv_pmos w=8u   l=4u    ng=2 as=2.72p  ad=1.52p  ps=17.4u pd=8.76u  ; 1 uA, the density of one cascode
xmncdio  nc    nc    ncx   VSS   sg13_hv_nmos w=4u   l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; replica of one nc cascode
xmnctri  ncx   nc    VSS   VSS   sg13_hv_nmos w=1u   l=10.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; triode, ncx of 0.355 V at tt
xmncclp  ncx   ncx   VSS   VSS   sg13_hv_nmos w=50u  l=1u    ng=5 as=11p    ad=11p    ps=62.2u pd=62.2u  ; subthreshold clamp, wide for a soft knee
xmncdec  VSS   nc    VSS   VSS   sg13_hv_nmos w=4u   l=12u   ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; gate capacitor, about 220 fF

* ----------------------------------------------------------------------
* Line pb
* ----------------------------------------------------------------------

xmpbsnk  pby   nb    VSS   VSS   sg13_hv_nmos w=12u  l=4u    ng=3 as=2.88p  ad=2.88p  ps=17.4u pd=17.4u  ; three nb units, 3 uA for 20 pb unit gates
xmpbscs  pb    nc    pby   VSS   sg13_hv_nmos w=12u  l=1u    ng=3 as=2.88p  ad=2.88p  ps=17.4u pd=17.4u  ; three cascodes, matches the nb units' drains
xmpbcas  pb    pc    pbx   VDD   sg13_hv_pmos w=24u  l=1u    ng=3 as=5.76p  ad=5.76p  ps=33.4u pd=33.4u  ; three cascodes, pbx sits where the units' drains do
xmpbdio  pbx   pb    VDD   VDD   sg13_hv_pmos w=24u  l=4u    ng=3 as=5.76p  ad=5.76p  ps=33.4u pd=33.4u  ; three pb units

* ----------------------------------------------------------------------
* Line pc
* ----------------------------------------------------------------------

xmpcsnk  pcy   nb    VSS   VSS   sg13_hv_nmos w=4u   l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; one nb unit
xmpcscs  pc    nc    pcy   VSS   sg13_hv_nmos w=4u   l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; one cascode
xmpcdio  pc    pc    pcx   VDD   sg13_hv_pmos w=8u   l=1u    ng=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u  ; replica of one pc cascode
xmpctri  pcx   pc    VDD   VDD   sg13_hv_pmos w=2u   l=8.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; triode, pcx 0.36 V below VDD at tt
xmpcclp  pcx   pcx   VDD   VDD   sg13_hv_pmos w=70u  l=1u    ng=7 as=14.8p  ad=14.8p  ps=83u   pd=83u    ; subthreshold clamp, wide for a soft knee

* ----------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------

xmoffrp  refp  en    VDD   VDD   sg13_hv_pmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; gate line only, L of 1 um for low leakage
xmoffrn  refn  enb   VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; gate line only, L of 1 um for low leakage
xmoffnb  nb    enb   VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; gate line only, L of 1 um for low leakage
xmoffnc  nc    enb   VSS   VSS   sg13_hv_nmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; gate line only, L of 1 um for low leakage
xmoffpb  pb    en    VDD   VDD   sg13_hv_pmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; gate line only, L of 1 um for low leakage
xmoffpc  pc    en    VDD   VDD   sg13_hv_pmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; gate line only, L of 1 um for low leakage

.ends bias
