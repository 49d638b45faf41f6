v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postar_kick  start kick of the ring} -300 -600 0 0 0.5 0.5 {}
T {latch: released = en and (ready or released), one OAI21
and an inverter; en low clears it, ready sets it, and a
ready glitch after the set is ignored} -40 -520 0 0 0.25 0.25 {}
T {power-up: with ready low the series PMOS pull released_b
up with the supply, so a ramp with en already high
comes up held} 480 -580 0 0 0.25 0.25 {}
T {kick = en and not released (NAND2 and inverter), so the
kick is off whenever en is low} 580 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -300 -520 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -500 0 0 {name=p2 lab=ready}
C {iopin.sym} -240 -520 0 0 {name=p3 lab=out0}
C {iopin.sym} -240 -500 0 0 {name=p4 lab=out1}
C {iopin.sym} -240 -480 0 0 {name=p5 lab=out2}
C {iopin.sym} -240 -460 0 0 {name=p6 lab=out3}
C {iopin.sym} -240 -440 0 0 {name=p7 lab=out4}
C {iopin.sym} -240 -420 0 0 {name=p8 lab=out5}
C {iopin.sym} -240 -400 0 0 {name=p9 lab=out6}
C {iopin.sym} -240 -380 0 0 {name=p10 lab=out7}
C {iopin.sym} -240 -360 0 0 {name=p11 lab=vdd}
C {iopin.sym} -240 -340 0 0 {name=p12 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=released_b}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l5 lab=ready}
C {lab_pin.sym} 220 -280 0 1 {name=l6 lab=oai_p}
C {lab_pin.sym} 220 -220 0 1 {name=l7 lab=released_b}
C {lab_pin.sym} 220 -250 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=released}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=oai_p}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 120 -30 0 1 {name=l14 lab=released_b}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=oai_n}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l17 lab=ready}
C {lab_pin.sym} 20 120 0 1 {name=l18 lab=oai_n}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l21 lab=released}
C {lab_pin.sym} 220 120 0 1 {name=l22 lab=oai_n}
C {lab_pin.sym} 220 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l25 lab=released_b}
C {lab_pin.sym} 420 -330 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=released}
C {lab_pin.sym} 420 -300 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=released_b}
C {lab_pin.sym} 420 -30 0 1 {name=l30 lab=released}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=en}
C {lab_pin.sym} 620 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=kick_b}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l37 lab=released_b}
C {lab_pin.sym} 820 -330 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l39 lab=kick_b}
C {lab_pin.sym} 820 -300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l41 lab=en}
C {lab_pin.sym} 720 -30 0 1 {name=l42 lab=kick_b}
C {lab_pin.sym} 720 30 0 1 {name=l43 lab=nand_n}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 680 150 0 0 {name=l45 lab=released_b}
C {lab_pin.sym} 720 120 0 1 {name=l46 lab=nand_n}
C {lab_pin.sym} 720 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M23 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=lp23g lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=lp23s lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=lp23d lab=out0}
C {lab_pin.sym} 20 750 0 1 {name=lp23b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=M24 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=lp24g lab=vdd}
C {lab_pin.sym} 220 720 0 1 {name=lp24s lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=lp24d lab=out1}
C {lab_pin.sym} 220 750 0 1 {name=lp24b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M25 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=lp25g lab=vdd}
C {lab_pin.sym} 420 720 0 1 {name=lp25s lab=vdd}
C {lab_pin.sym} 420 780 0 1 {name=lp25d lab=out2}
C {lab_pin.sym} 420 750 0 1 {name=lp25b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=M26 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=lp26g lab=vdd}
C {lab_pin.sym} 620 720 0 1 {name=lp26s lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=lp26d lab=out3}
C {lab_pin.sym} 620 750 0 1 {name=lp26b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=M27 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=lp27g lab=kick_b}
C {lab_pin.sym} 820 720 0 1 {name=lp27s lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=lp27d lab=out4}
C {lab_pin.sym} 820 750 0 1 {name=lp27b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=M28 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=lp28g lab=vdd}
C {lab_pin.sym} 1020 720 0 1 {name=lp28s lab=vdd}
C {lab_pin.sym} 1020 780 0 1 {name=lp28d lab=out5}
C {lab_pin.sym} 1020 750 0 1 {name=lp28b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M29 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=lp29g lab=vdd}
C {lab_pin.sym} 1220 720 0 1 {name=lp29s lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=lp29d lab=out6}
C {lab_pin.sym} 1220 750 0 1 {name=lp29b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 750 0 0 {name=M30 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 0 {name=lp30g lab=vdd}
C {lab_pin.sym} 1420 720 0 1 {name=lp30s lab=vdd}
C {lab_pin.sym} 1420 780 0 1 {name=lp30d lab=out7}
C {lab_pin.sym} 1420 750 0 1 {name=lp30b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=lM13g lab=kick_b}
C {lab_pin.sym} 1020 -330 0 1 {name=lM13s lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=lM13d lab=kick}
C {lab_pin.sym} 1020 -300 0 1 {name=lM13b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=lM14g lab=kick_b}
C {lab_pin.sym} 1020 -30 0 1 {name=lM14d lab=kick}
C {lab_pin.sym} 1020 30 0 1 {name=lM14s lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=lM14b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=lM15g lab=kick}
C {lab_pin.sym} 20 420 0 1 {name=lM15d lab=out0}
C {lab_pin.sym} 20 480 0 1 {name=lM15s lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=lM15b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=lM16g lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=lM16d lab=out1}
C {lab_pin.sym} 220 480 0 1 {name=lM16s lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=lM16b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=lM17g lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=lM17d lab=out2}
C {lab_pin.sym} 420 480 0 1 {name=lM17s lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=lM17b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=lM18g lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=lM18d lab=out3}
C {lab_pin.sym} 620 480 0 1 {name=lM18s lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=lM18b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=lM19g lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=lM19d lab=out4}
C {lab_pin.sym} 820 480 0 1 {name=lM19s lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=lM19b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=lM20g lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=lM20d lab=out5}
C {lab_pin.sym} 1020 480 0 1 {name=lM20s lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=lM20b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=lM21g lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=lM21d lab=out6}
C {lab_pin.sym} 1220 480 0 1 {name=lM21s lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=lM21b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=lM22g lab=vss}
C {lab_pin.sym} 1420 420 0 1 {name=lM22d lab=out7}
C {lab_pin.sym} 1420 480 0 1 {name=lM22s lab=vss}
C {lab_pin.sym} 1420 450 0 1 {name=lM22b lab=vss}
T {pull-downs: eight equal 4 um x 0.13 um NMOS, only out0 driven (kick);
pull-ups: eight equal 8 um x 0.13 um PMOS, only out4 driven (kick_b).
The undriven copies give every ring node the same drain.
A pull-down alone drains out4 too, through the stage 0 pair whose
common source follows out0 down (see the design notes); with out4
held up, stage 1 takes the imbalance and stages 1 to 3 saturate, so
stage 0's inverting input is low and the pair path weak. 8 um sources
the whole settled tail current, 0.9 mA at the top of band 3} -40 880 0 0 0.25 0.25 {}
