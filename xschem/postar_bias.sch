v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postar_bias  bias reference with start-up} 0 -760 0 0 0.5 0.5 {}
T {PTAT share: cascoded beta multiplier, K = 8 (MN2 : MN1).
L = 0.3 um pair in moderate inversion; R1 sets iP near 6.6 uA.
MN2C keeps the MN2 drain near the MN1 drain so that drain-induced
threshold shift stays out of the PTAT voltage.} 0 520 0 0 0.25 0.25 {}
T {CTAT share: MN3 runs at the MN1 current density (iP / 4 from MP3),
the follower MN5 copies its Vgs across R3 and returns iC to MP4.
The PTAT and CTAT leg widths put Vsw = Rsw (a iP + b iC) at 0.44 V
at slow_cold and 0.545 V at 125 C, which leaves 0.47 V at typical.} 1000 520 0 0 0.25 0.25 {}
T {cascode biases: pcas from the MB diode (vdd - 0.8 V) holds every
PMOS mirror at 0.15 to 0.3 V of Vsd, vcn from the weak MNN diode
tracks the NMOS Vgs; both cut the supply dependence of iref and Vsw.} 0 -720 0 0 0.25 0.25 {}
T {outputs: MO1 + MO2 source iref (20 uA at typical), MS1 + MS2 feed
the cascoded MNS diode (10 uA), MSW sinks twice that through
Rsw = 24 k, vref = vdd - Vsw; CSW (5 x 5 um MIM) holds vref to vdd.} 1500 -720 0 0 0.25 0.25 {}
T {start-up: stn is pulled high by MWK (0.3 uA) until MDET sees MN1
current. MDET (2 um x 1 um) has a sixth of the W/L of MN1: an equal
copy let go at about 1 % of the PTAT current, where the cascodes are
still off, and left a second DC state at slow_cold. While st is high MSU pulls pg and MSU2 pulls pcas low, MSU3
lifts vcn and MSU4 lifts c. MSU is long so that the first overshoot
stays below 2x. en low precharges stn high and cuts every path.} 0 1220 0 0 0.25 0.25 {}
T {disable: en low puts pg, pc, pcas at vdd and n1, c, ns, vcn at vss,
so no branch conducts, iref = 0 and vref = vdd.} 1500 1220 0 0 0.25 0.25 {}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=en}
C {opin.sym} 60 -640 0 0 {name=p2 lab=iref}
C {opin.sym} 60 -620 0 0 {name=p3 lab=vref}
C {iopin.sym} 60 -600 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -580 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MB l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pcas}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pcas}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MPN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 270 -370 0 1 {name=l7 lab=vpn}
C {lab_pin.sym} 270 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP1 l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=p1}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=MP2 l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 770 -370 0 1 {name=l15 lab=p2}
C {lab_pin.sym} 770 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MP3 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1020 -370 0 1 {name=l19 lab=c3}
C {lab_pin.sym} 1020 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MP4 l=0.3u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1230 -400 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 1270 -370 0 1 {name=l23 lab=pc}
C {lab_pin.sym} 1270 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MO1 l=0.3u w=7.71u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1520 -370 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 1520 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -400 0 0 {name=MO2 l=0.3u w=5.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1730 -400 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 1770 -370 0 1 {name=l31 lab=o1}
C {lab_pin.sym} 1770 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MS1 l=0.3u w=3.71u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 2020 -370 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 2020 -400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -400 0 0 {name=MS2 l=0.3u w=2.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2230 -400 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 2270 -370 0 1 {name=l39 lab=s1}
C {lab_pin.sym} 2270 -400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MPNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l41 lab=vpn}
C {lab_pin.sym} 230 -200 0 0 {name=l42 lab=pcas}
C {lab_pin.sym} 270 -170 0 1 {name=l43 lab=vcn}
C {lab_pin.sym} 270 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP1C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l45 lab=p1}
C {lab_pin.sym} 480 -200 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 520 -170 0 1 {name=l47 lab=n1}
C {lab_pin.sym} 520 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=MP2C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l49 lab=p2}
C {lab_pin.sym} 730 -200 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 770 -170 0 1 {name=l51 lab=pg}
C {lab_pin.sym} 770 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP3C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l53 lab=c3}
C {lab_pin.sym} 980 -200 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 1020 -170 0 1 {name=l55 lab=c}
C {lab_pin.sym} 1020 -200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1625 -200 0 0 {name=MOC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1645 -230 0 1 {name=l57 lab=o1}
C {lab_pin.sym} 1605 -200 0 0 {name=l58 lab=pcas}
C {lab_pin.sym} 1645 -170 0 1 {name=l59 lab=iref}
C {lab_pin.sym} 1645 -200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2125 -200 0 0 {name=MSC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2145 -230 0 1 {name=l61 lab=s1}
C {lab_pin.sym} 2105 -200 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 2145 -170 0 1 {name=l63 lab=ns}
C {lab_pin.sym} 2145 -200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 lab=pcas}
C {lab_pin.sym} -20 0 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 20 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l69 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l70 lab=ns}
C {lab_pin.sym} 20 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNN l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l73 lab=vcn}
C {lab_pin.sym} 230 0 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 270 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 480 0 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 520 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN2C l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l81 lab=pg}
C {lab_pin.sym} 730 0 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 770 30 0 1 {name=l83 lab=d2}
C {lab_pin.sym} 770 0 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MN2 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l85 lab=d2}
C {lab_pin.sym} 730 200 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 770 230 0 1 {name=l87 lab=s2}
C {lab_pin.sym} 770 200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 770 380 0 0 {name=R1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 770 350 0 1 {name=l89 lab=s2}
C {lab_pin.sym} 770 410 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l91 lab=c}
C {lab_pin.sym} 980 200 0 0 {name=l92 lab=n3}
C {lab_pin.sym} 1020 230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MN5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l95 lab=pc}
C {lab_pin.sym} 1230 0 0 0 {name=l96 lab=c}
C {lab_pin.sym} 1270 30 0 1 {name=l97 lab=n3}
C {lab_pin.sym} 1270 0 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 1270 380 0 0 {name=R3 w=1e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1270 350 0 1 {name=l99 lab=n3}
C {lab_pin.sym} 1270 410 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2125 0 0 0 {name=MNSC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2145 -30 0 1 {name=l101 lab=ns}
C {lab_pin.sym} 2105 0 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 2145 30 0 1 {name=l103 lab=nsm}
C {lab_pin.sym} 2145 0 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2125 200 0 0 {name=MNS l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2145 170 0 1 {name=l105 lab=nsm}
C {lab_pin.sym} 2105 200 0 0 {name=l106 lab=ns}
C {lab_pin.sym} 2145 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2145 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2375 0 0 0 {name=MSWC l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2395 -30 0 1 {name=l109 lab=vref}
C {lab_pin.sym} 2355 0 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 2395 30 0 1 {name=l111 lab=xsw}
C {lab_pin.sym} 2395 0 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2375 200 0 0 {name=MSW l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2395 170 0 1 {name=l113 lab=xsw}
C {lab_pin.sym} 2355 200 0 0 {name=l114 lab=ns}
C {lab_pin.sym} 2395 230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2395 200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=RSW w=1e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -230 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2600 -170 0 1 {name=l118 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=CSW model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 1 {name=l119 lab=vref}
C {lab_pin.sym} 2800 -170 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=en}
C {lab_pin.sym} 20 730 0 1 {name=l123 lab=stn}
C {lab_pin.sym} 20 700 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 700 0 0 {name=MWK l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 230 700 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 270 730 0 1 {name=l127 lab=stn}
C {lab_pin.sym} 270 700 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MDET l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l129 lab=stn}
C {lab_pin.sym} 230 900 0 0 {name=l130 lab=n1}
C {lab_pin.sym} 270 930 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 270 900 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l134 lab=stn}
C {lab_pin.sym} 520 730 0 1 {name=l135 lab=stb}
C {lab_pin.sym} 520 700 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l137 lab=stb}
C {lab_pin.sym} 480 900 0 0 {name=l138 lab=stn}
C {lab_pin.sym} 520 930 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 700 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 670 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 730 700 0 0 {name=l142 lab=stb}
C {lab_pin.sym} 770 730 0 1 {name=l143 lab=st}
C {lab_pin.sym} 770 700 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l145 lab=st}
C {lab_pin.sym} 730 900 0 0 {name=l146 lab=stb}
C {lab_pin.sym} 770 930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 770 900 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MSU l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l149 lab=pg}
C {lab_pin.sym} 980 900 0 0 {name=l150 lab=st}
C {lab_pin.sym} 1020 930 0 1 {name=l151 lab=x1}
C {lab_pin.sym} 1020 900 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 900 0 0 {name=MSU2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 1 {name=l153 lab=pcas}
C {lab_pin.sym} 1230 900 0 0 {name=l154 lab=st}
C {lab_pin.sym} 1270 930 0 1 {name=l155 lab=x1}
C {lab_pin.sym} 1270 900 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1125 1100 0 0 {name=MSUS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1145 1070 0 1 {name=l157 lab=x1}
C {lab_pin.sym} 1105 1100 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1145 1130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1145 1100 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MSUP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l162 lab=en}
C {lab_pin.sym} 1520 730 0 1 {name=l163 lab=x2}
C {lab_pin.sym} 1520 700 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MSU3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l165 lab=x2}
C {lab_pin.sym} 1480 900 0 0 {name=l166 lab=st}
C {lab_pin.sym} 1520 930 0 1 {name=l167 lab=vcn}
C {lab_pin.sym} 1520 900 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 700 0 0 {name=MSU5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 670 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1730 700 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 1770 730 0 1 {name=l171 lab=x3}
C {lab_pin.sym} 1770 700 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 900 0 0 {name=MSU4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 870 0 1 {name=l173 lab=x3}
C {lab_pin.sym} 1730 900 0 0 {name=l174 lab=stb}
C {lab_pin.sym} 1770 930 0 1 {name=l175 lab=c}
C {lab_pin.sym} 1770 900 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MI0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l178 lab=en}
C {lab_pin.sym} 2020 730 0 1 {name=l179 lab=enb}
C {lab_pin.sym} 2020 700 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l181 lab=enb}
C {lab_pin.sym} 1980 900 0 0 {name=l182 lab=en}
C {lab_pin.sym} 2020 930 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 700 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 670 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2230 700 0 0 {name=l186 lab=en}
C {lab_pin.sym} 2270 730 0 1 {name=l187 lab=pg}
C {lab_pin.sym} 2270 700 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 700 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2480 700 0 0 {name=l190 lab=en}
C {lab_pin.sym} 2520 730 0 1 {name=l191 lab=pc}
C {lab_pin.sym} 2520 700 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 700 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 670 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2730 700 0 0 {name=l194 lab=en}
C {lab_pin.sym} 2770 730 0 1 {name=l195 lab=pcas}
C {lab_pin.sym} 2770 700 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1000 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 970 0 1 {name=l197 lab=n1}
C {lab_pin.sym} 2230 1000 0 0 {name=l198 lab=enb}
C {lab_pin.sym} 2270 1030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2270 1000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l201 lab=c}
C {lab_pin.sym} 2480 1000 0 0 {name=l202 lab=enb}
C {lab_pin.sym} 2520 1030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2520 1000 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1000 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 970 0 1 {name=l205 lab=ns}
C {lab_pin.sym} 2730 1000 0 0 {name=l206 lab=enb}
C {lab_pin.sym} 2770 1030 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2770 1000 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l209 lab=vcn}
C {lab_pin.sym} 2980 1000 0 0 {name=l210 lab=enb}
C {lab_pin.sym} 3020 1030 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=l212 lab=vss}
