* anistringdac top level: the analog blocks as one subcircuit, each FB tied to its output
.subckt anistringdac VDD VSS CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DIG_EN KICK DIG PD
xdac VDD VSS CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT OUT vtop vtop TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DIG_EN KICK DIG PD
+ anistringdac_loops
.ends anistringdac

* The same circuit with both feedback ports brought out, so that a bench can break either loop.
.subckt anistringdac_loops VDD VSS CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT OUT_FB VTOP VTOP_FB
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DIG_EN KICK DIG PD

* reference and bias
xref VDD VSS vref KICK ibn_kick PD vref_5t
xbias VDD VSS ibn_ref ibn_out ibn_kick PD bias_gen

* span
xrefbuf VDD VSS vref ibn_ref VTOP VTOP_FB PD refbuf
xcore VDD VSS VTOP CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 tap mid dac_core

* output and calibration
xout VDD VSS tap mid OUT OUT_FB ibn_out TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL PD outbuf
xdig VDD VSS OUT DIG_EN DIG PD digitizer

* wire loads between blocks, estimated until drawn
cw_vref vref VSS 10f
cw_vtop VTOP VSS 60f
cw_tap tap VSS 20f
cw_mid mid VSS 30f
cw_out OUT VSS 40f
cw_ibn_ref ibn_ref VSS 20f
cw_ibn_out ibn_out VSS 20f
cw_ibn_kick ibn_kick VSS 20f
cw_dig DIG VSS 10f
.ends anistringdac_loops
