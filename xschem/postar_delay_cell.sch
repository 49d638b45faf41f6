v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postar_delay_cell  differential delay stage of the ring} 0 -560 0 0 0.5 0.5 {}
T {pair: wide 0.3 um devices sit near weak inversion for gain at
balance; 72 um in 12 fingers of 6 um, down from 96 um, because the
drawn ring nets add about 50 fF each and the extracted core ran
14 % slow; 22 um2 of gate keeps the offset near 0.9 mV at one sigma} 380 -180 0 0 0.25 0.25 {}
T {tail: 8 units of the 4 um x 0.5 um vbn unit, 4:1 to the vbn diode;
L = 0.5 um for output resistance (pushing) and matching} 380 60 0 0 0.25 0.25 {}
T {loads: base, a and b in 1.00 : 0.35 : 0.85, the band current factors,
L = 0.5 um so that
the length mismatch stays below 1 %; band0 puts a on vbp (vbpa),
band1 puts b on vbp (vbpb), otherwise their gates sit at vdd} 380 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=M1 l=0.3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 1 {name=M2 l=0.3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 1 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=M6 l=0.5u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 1 {name=M7 l=0.5u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M8 l=0.5u w=13.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 1 {name=M9 l=0.5u w=13.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -440 -600 0 0 {name=p3 lab=outp}
C {opin.sym} -440 -580 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -560 0 0 {name=p5 lab=vbn}
C {ipin.sym} -500 -540 0 0 {name=p6 lab=vbp}
C {ipin.sym} -500 -520 0 0 {name=p7 lab=vbpa}
C {ipin.sym} -500 -500 0 0 {name=p8 lab=vbpb}
C {iopin.sym} -440 -560 0 0 {name=p9 lab=vdd}
C {iopin.sym} -440 -540 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 80 -160 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 120 -190 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 280 -190 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 280 -130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 -160 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 220 10 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 80 -400 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 120 -430 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 120 -370 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 120 -400 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 280 -430 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 280 -370 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 280 -400 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -120 -400 0 0 {name=l21 lab=vbpa}
C {lab_pin.sym} -80 -430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -80 -370 0 1 {name=l23 lab=outn}
C {lab_pin.sym} -80 -400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 520 -400 0 1 {name=l25 lab=vbpa}
C {lab_pin.sym} 480 -430 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 480 -370 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 480 -400 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l29 lab=vbpb}
C {lab_pin.sym} -280 -430 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -280 -370 0 1 {name=l31 lab=outn}
C {lab_pin.sym} -280 -400 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l33 lab=vbpb}
C {lab_pin.sym} 680 -430 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 680 -370 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 680 -400 0 0 {name=l36 lab=vdd}
