v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postar_cml2cmos  CML-to-CMOS converter for one phase} -1000 -600 0 0 0.5 0.5 {}
T {pair: 2 um x 0.13 um, narrow because every ring node
carries two converter inputs. L = 0.13 um has the highest
threshold, which keeps the pair closest to saturation
with its gates near vdd} 80 40 0 0 0.25 0.25 {}
T {tail: 6:1 to the bias diode, L = 1 um
so that the mirror tracks over corners} 160 190 0 0 0.25 0.25 {}
T {bias: rppd into a 1 um x 1 um diode, about 12 uA
at typical, cut by the switch and clamp with en low} -900 200 0 0 0.25 0.25 {}
T {mirrors: small 2 um diodes keep the diode nodes fast,
the 4 um output device gives a pull-up gain of 2, and
M10 copies the inn side 1:1 into the NMOS mirror} -400 -360 0 0 0.25 0.25 {}
T {NMOS mirror: 1:2 at L = 0.2 um, so the pull-down gain
equals the pull-up gain. Small devices keep the extra
pole of the pull-down path short} 440 60 0 0 0.25 0.25 {}
T {first inverter: 1.0 / 0.3 puts its threshold above
mid-rail, which offsets the slower pull-down path
and centres the duty cycle at every corner} 760 80 0 0 0.25 0.25 {}
T {second inverter: drives the 10 fF phase load} 960 -330 0 0 0.25 0.25 {}
T {en low: ota held low, so out is low} -480 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M3 l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -560 -60 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 1 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 1 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M11 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 1 {name=M12 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -1000 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -500 0 0 {name=p2 lab=inn}
C {ipin.sym} -1000 -480 0 0 {name=p3 lab=en}
C {opin.sym} -940 -520 0 0 {name=p4 lab=out}
C {iopin.sym} -940 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -940 -480 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=diode_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 180 -30 0 0 {name=l6 lab=diode_n}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 120 170 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -620 100 0 0 {name=l13 lab=bias}
C {lab_pin.sym} -580 70 0 1 {name=l14 lab=bias}
C {lab_pin.sym} -580 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -580 100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -620 -200 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} -580 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -580 -170 0 1 {name=l19 lab=res_top}
C {lab_pin.sym} -580 -200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -620 300 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} -580 270 0 1 {name=l22 lab=bias}
C {lab_pin.sym} -580 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -580 300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -560 -90 0 1 {name=l25 lab=res_top}
C {lab_pin.sym} -560 -30 0 1 {name=l26 lab=bias}
C {lab_pin.sym} -20 -200 0 0 {name=l27 lab=diode_p}
C {lab_pin.sym} 20 -230 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l29 lab=diode_p}
C {lab_pin.sym} 20 -200 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -180 -200 0 1 {name=l31 lab=diode_p}
C {lab_pin.sym} -220 -230 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -220 -170 0 0 {name=l33 lab=ota}
C {lab_pin.sym} -220 -200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l35 lab=diode_n}
C {lab_pin.sym} 180 -230 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 180 -170 0 0 {name=l37 lab=diode_n}
C {lab_pin.sym} 180 -200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l39 lab=diode_n}
C {lab_pin.sym} 420 -230 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 420 -200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 420 -30 0 1 {name=l44 lab=mirror}
C {lab_pin.sym} 420 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} -220 -30 0 0 {name=l48 lab=ota}
C {lab_pin.sym} -220 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} -380 -30 0 1 {name=l52 lab=ota}
C {lab_pin.sym} -380 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l55 lab=ota}
C {lab_pin.sym} 820 -230 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l57 lab=inv}
C {lab_pin.sym} 820 -200 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l59 lab=ota}
C {lab_pin.sym} 820 -30 0 1 {name=l60 lab=inv}
C {lab_pin.sym} 820 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 980 -200 0 0 {name=l63 lab=inv}
C {lab_pin.sym} 1020 -230 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1020 -200 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l67 lab=inv}
C {lab_pin.sym} 1020 -30 0 1 {name=l68 lab=out}
C {lab_pin.sym} 1020 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -820 -200 0 0 {name=l71 lab=en}
C {lab_pin.sym} -780 -230 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -780 -170 0 1 {name=l73 lab=en_b}
C {lab_pin.sym} -780 -200 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -820 0 0 0 {name=l75 lab=en}
C {lab_pin.sym} -780 -30 0 1 {name=l76 lab=en_b}
C {lab_pin.sym} -780 30 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -780 0 0 1 {name=l78 lab=vss}
