* ----------------------------------------------------------------------
* rectifier.spice
* Top of the full-wave rectifier macro
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Core with the conveyor loop open at FB
* ----------------------------------------------------------------------
* The loop bench breaks the conveyor's feedback between X and FB, so the
* leaves are wired once here and the macro below closes the loop.
.subckt rectifier_core VDD VSS VCM IN PD TRIM3 TRIM2 TRIM1 TRIM0 HP HN FW X FB
xbias  VDD VSS VCM PD en enb nb pb nc pc              bias
xccii  VDD VSS IN FB X Z nb pb nc pc en enb           ccii
xmb    VDD VSS VCM Z HP HN fwtop nb pb nc pc en enb   mirror_bank
xres   VDD VSS VCM X HP HN fwtop FW TRIM3 TRIM2 TRIM1 TRIM0 resistor_bank

* wire loads between blocks
xcx    X    VSS  cparasitic c=20f
xcz    Z    VSS  cparasitic c=15f
xchp   HP   VSS  cparasitic c=30f
xchn   HN   VSS  cparasitic c=30f
xcfw   fwtop VSS cparasitic c=30f
xcvcm  VCM  VSS  cparasitic c=40f
xcnb   nb   VSS  cparasitic c=40f
xcpb   pb   VSS  cparasitic c=40f
xcnc   nc   VSS  cparasitic c=40f
xcpc   pc   VSS  cparasitic c=40f
xcen   en   VSS  cparasitic c=30f
xcenb  enb  VSS  cparasitic c=30f
.ends rectifier_core

* ----------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------
.subckt rectifier VDD VSS VCM IN PD TRIM3 TRIM2 TRIM1 TRIM0 HP HN FW
xcore  VDD VSS VCM IN PD TRIM3 TRIM2 TRIM1 TRIM0 HP HN FW X X rectifier_core
.ends rectifier
