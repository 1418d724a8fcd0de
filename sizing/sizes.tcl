# Balun size table
# Written by sizing/study.tcl (make sizing) from sizing/targets.tcl and the
# kit's operating-point tables. Rerun the study instead of editing.
#
# A transistor is units of nf fingers of width w and length l (um), so its
# total width is w * nf * units. An rppd resistor is bars in series of
# width w and length l (um). A cap_cmim is units of cunit, except cs (the
# tail capacitor) and cg (the gate-source capacitor of each load), which
# give their own unit. dac_taps gives the trim DAC's divider in equal bars
# of rdivider from vdd down; msn, msp, min and mip are its switch halves
# and bit inverters, cfilter its filter.

set sizes [dict create]
dict set sizes m4 {type nmos w 4.0 l 0.13 nf 32 units 2}
dict set sizes m6 {type nmos w 4.0 l 0.13 nf 32 units 2}
dict set sizes m5 {type nmos w 2.0 l 0.13 nf 2 units 4}
dict set sizes m7 {type nmos w 2.0 l 0.13 nf 2 units 12}
dict set sizes m10 {type nmos w 5.0 l 0.13 nf 16 units 2}
dict set sizes m11 {type nmos w 5.0 l 0.13 nf 16 units 2}
dict set sizes rd4 {w 0.5 l 2.5 bars 1}
dict set sizes m8 {type nmos w 5.0 l 1.0 nf 4 units 16}
dict set sizes m9 {type nmos w 5.0 l 1.0 nf 4 units 2}
dict set sizes mrep {type nmos w 4.0 l 0.13 nf 26 units 1}
dict set sizes mvi {type nmos w 5.0 l 0.5 nf 4 units 1}
dict set sizes rvi {w 1.0 l 6.2 bars 1}
dict set sizes m12 {type pmos w 4.0 l 2.0 nf 12 units 1}
dict set sizes m13 {type pmos w 4.0 l 2.0 nf 12 units 2}
dict set sizes rcm_top {w 0.5 l 20.0 bars 1}
dict set sizes rcm_bottom {w 0.5 l 20.0 bars 2}
dict set sizes rbias {w 0.5 l 20.0 bars 1}
dict set sizes rladder {w 0.5 l 80.0}
dict set sizes rdivider {w 2.0 l 2.1}
dict set sizes msn {type nmos w 2.0 l 0.13 nf 4 units 2}
dict set sizes min {type nmos w 2.0 l 0.13 nf 4 units 1}
dict set sizes msp {type pmos w 8.0 l 0.13 nf 4 units 6}
dict set sizes mip {type pmos w 8.0 l 0.13 nf 4 units 1}
dict set sizes cfilter {units 2}
dict set sizes cunit {w 5.0 l 5.0}
dict set sizes ccouple {units 403}
dict set sizes cdec {units 521}
dict set sizes cs {units 6 w 5.0 l 4.65}
dict set sizes cnb {units 8 w 5.0 l 5.0}
dict set sizes cg {units 1 w 5.0 l 4.0}
dict set sizes cratio {a 1 b 4}
dict set sizes dma {type nmos w 2.0 l 1.0 nf 1 units 2}
dict set sizes dmk {type nmos w 2.0 l 1.0 nf 1 units 16}
dict set sizes dpa {type pmos w 2.0 l 1.0 nf 2 units 2}
dict set sizes dpb {type pmos w 2.0 l 1.0 nf 2 units 2}
dict set sizes dsp {type pmos w 0.5 l 20.0 nf 1 units 1}
dict set sizes dsn {type nmos w 2.0 l 1.0 nf 1 units 2}
dict set sizes dsu {type nmos w 0.5 l 2.0 nf 1 units 1}
dict set sizes den {type pmos w 1.0 l 0.13 nf 1 units 1}
dict set sizes dt1 {type nmos w 2.0 l 1.0 nf 1 units 16}
dict set sizes dt2 {type nmos w 2.0 l 1.0 nf 1 units 24}
dict set sizes dt3 {type nmos w 2.0 l 1.0 nf 1 units 24}
dict set sizes dts {type nmos w 2.0 l 1.0 nf 1 units 8}
dict set sizes dto {type nmos w 2.0 l 1.0 nf 1 units 4}
dict set sizes dt6 {type nmos w 2.0 l 1.0 nf 1 units 8}
dict set sizes dm1 {type nmos w 2.0 l 0.13 nf 2 units 2}
dict set sizes dm2 {type nmos w 2.0 l 0.13 nf 2 units 2}
dict set sizes dm3 {type nmos w 2.0 l 0.13 nf 2 units 2}
dict set sizes dq {type nmos w 2.0 l 0.13 nf 1 units 8}
dict set sizes dqr {type nmos w 2.0 l 0.13 nf 1 units 16}
dict set sizes do1 {type nmos w 2.0 l 0.5 nf 2 units 2}
dict set sizes dpo {type pmos w 2.0 l 0.5 nf 1 units 2}
dict set sizes dp5 {type pmos w 2.0 l 0.5 nf 1 units 8}
dict set sizes drs {w 0.5 l 38.0 bars 1}
dict set sizes drl1 {w 0.5 l 18.0 bars 1}
dict set sizes drl2 {w 0.5 l 10.0 bars 1}
dict set sizes drl3 {w 0.5 l 10.0 bars 1}
dict set sizes drd {w 0.5 l 38.0 bars 1}
dict set sizes drcm {w 0.5 l 77.0 bars 2}
dict set sizes drr {w 0.5 l 45.0 bars 1}
dict set sizes dr2 {w 0.5 l 77.0 bars 6}
dict set sizes dr3 {w 0.5 l 77.0 bars 5}
dict set sizes drz {w 0.5 l 9.5 bars 1}
dict set sizes dcf {units 2 w 4.0 l 4.0}
dict set sizes dcm {units 1}
dict set sizes dcd {units 6 w 5.0 l 5.0}
dict set sizes hsn {type nmos w 0.5 l 0.13 nf 2 units 2}
dict set sizes hdn {type nmos w 0.5 l 0.13 nf 2 units 1}
dict set sizes hin {type nmos w 0.5 l 0.13 nf 2 units 4}
dict set sizes hbn {type nmos w 0.5 l 0.13 nf 2 units 4}
dict set sizes hsp {type pmos w 0.5 l 0.13 nf 2 units 2}
dict set sizes hdp {type pmos w 0.5 l 0.13 nf 2 units 1}
dict set sizes hip {type pmos w 0.5 l 0.13 nf 2 units 8}
dict set sizes hbp {type pmos w 0.5 l 0.13 nf 2 units 8}
dict set sizes hch {units 16 w 6.5 l 6.5}
dict set sizes dac_taps {top 13 middle 4 bottom 19}
