v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postar_start_aid  replica start-up aid, ready and pull-down} -1400 -900 0 0 0.5 0.5 {}
T {start-up pull-up, on while boost is high: sources into vbp
only while I(M17) > 16 I(M18); with the 1:8 pair this sets
a threshold near 0.16 V on replica - vref, so the pull-up stops
before the slow replica output lets vbp overshoot.
M15 (4u x 1u) takes a quarter of the diode current, which slews
vbp at about 0.1 V/ns; its 1 um length grows less than the load current} 800 400 0 0 0.25 0.25 {}
T {ceiling: M56 is a saturated copy of the replica load at twice its
current density (M57 takes half the diode current; M66 and M68
add the band segments a and b at the same 1:8 scale through
the switches M65 and M67, so the density holds in every band), so
estimate sits 20 to 80 mV below the final vbp at the bottom of the
range. While boost is high, the PMOS pair M60/M61 steers the M59
current into boost_p as vbp passes estimate and tapers the pull-up
off there; the replica output lags vbp by about 2 ns at the bottom
of the range, and an overshoot would take the slow amplifier long
to undo. A PMOS pair keeps headroom with vbp near 0.35 V at 1.08 V} 6200 420 0 0 0.25 0.25 {}
T {floor: while boost is high vbp
is pulled up to vbn less one
threshold, which helps most at
the top of band 3} 1600 320 0 0 0.25 0.25 {}
T {ready comparator: the 1:2 pair sets ready once replica falls
below vref + 30 to 65 mV (low to high load current, cold to hot);
M30/M31 add 1.5 units on the vref side while comp_level is high,
so ready falls only 8 to 15 mV higher. M31 takes comp_level, not
ready: the fast ready edge, coupled into comp_out at sub-uA bias,
made ready glitch at slow_cold. M34 holds comp_out high while en
is low. comp_out cannot fall below the pair's tail node, so M62
and its weak load M63 restore a logic level; M64 holds it low
while en is low, which also keeps ready low} 2000 420 0 0 0.25 0.25 {}
T {ready = comp_level, buffered
boost = en and not ready} 3100 320 0 0 0.25 0.25 {}
T {pull-down: M83:M84 = 8:1 on the iref tail M82. The narrow M84 runs in
strong inversion, so the comparator trips only when the replica output
lies 0.17 to 0.31 V below vref (DC sweep over the corners), and M89 then
sinks one iref finger (M90, about 10 uA) from vbp. It is idle in
regulation, so the loop gain is untouched. It removes the state with vbp
near vdd and the replica output at vss that the vbn-fed amplifier tail
(M6) cannot leave at fast_cold} 7600 300 0 0 0.25 0.25 {}
T {own inverters: en_b, band0_b and band1_b as in the replica} 4300 320 0 0 0.25 0.25 {}
C {ipin.sym} -1400 -800 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -1400 -780 0 0 {name=p_iref lab=iref}
C {ipin.sym} -1400 -760 0 0 {name=p_vref lab=vref}
C {ipin.sym} -1400 -740 0 0 {name=p_band0 lab=band0}
C {ipin.sym} -1400 -720 0 0 {name=p_band1 lab=band1}
C {ipin.sym} -1400 -700 0 0 {name=p_en lab=en}
C {ipin.sym} -1400 -680 0 0 {name=p_replica lab=replica}
C {opin.sym} -1300 -800 0 0 {name=p_ready lab=ready}
C {iopin.sym} -1300 -780 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} -1300 -760 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1300 -740 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 1020 270 0 1 {name=l60 lab=boost_tail}
C {lab_pin.sym} 1020 330 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l63 lab=boost}
C {lab_pin.sym} 1020 120 0 1 {name=l64 lab=boost_source}
C {lab_pin.sym} 1020 180 0 1 {name=l65 lab=boost_tail}
C {lab_pin.sym} 1020 150 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l67 lab=replica}
C {lab_pin.sym} 920 -30 0 1 {name=l68 lab=boost_p}
C {lab_pin.sym} 920 30 0 1 {name=l69 lab=boost_source}
C {lab_pin.sym} 920 0 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M18 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l71 lab=vref}
C {lab_pin.sym} 1120 -30 0 1 {name=l72 lab=boost_n}
C {lab_pin.sym} 1120 30 0 1 {name=l73 lab=boost_source}
C {lab_pin.sym} 1120 0 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -250 0 0 {name=l75 lab=boost_n}
C {lab_pin.sym} 1320 -280 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1320 -220 0 1 {name=l77 lab=boost_n}
C {lab_pin.sym} 1320 -250 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M20 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=l79 lab=boost_n}
C {lab_pin.sym} 1120 -280 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1120 -220 0 1 {name=l81 lab=boost_p}
C {lab_pin.sym} 1120 -250 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l83 lab=boost_p}
C {lab_pin.sym} 920 -280 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 920 -220 0 1 {name=l85 lab=boost_p}
C {lab_pin.sym} 920 -250 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 0 {name=l87 lab=boost}
C {lab_pin.sym} 920 -480 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 920 -420 0 1 {name=l89 lab=boost_p}
C {lab_pin.sym} 920 -450 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -450 0 0 {name=l91 lab=boost}
C {lab_pin.sym} 1320 -480 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1320 -420 0 1 {name=l93 lab=boost_n}
C {lab_pin.sym} 1320 -450 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M24 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l95 lab=boost_p}
C {lab_pin.sym} 1520 -280 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1520 -220 0 1 {name=l97 lab=vbp}
C {lab_pin.sym} 1520 -250 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l99 lab=boost}
C {lab_pin.sym} 1720 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l101 lab=floor}
C {lab_pin.sym} 1720 0 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 1720 170 0 1 {name=l104 lab=floor}
C {lab_pin.sym} 1720 230 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 1720 200 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 300 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 2320 270 0 1 {name=l108 lab=comp_tail}
C {lab_pin.sym} 2320 330 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2320 300 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l111 lab=replica}
C {lab_pin.sym} 2120 70 0 1 {name=l112 lab=comp_p}
C {lab_pin.sym} 2120 130 0 1 {name=l113 lab=comp_tail}
C {lab_pin.sym} 2120 100 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M29 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=l115 lab=vref}
C {lab_pin.sym} 2320 70 0 1 {name=l116 lab=comp_out}
C {lab_pin.sym} 2320 130 0 1 {name=l117 lab=comp_tail}
C {lab_pin.sym} 2320 100 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M30 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l119 lab=vref}
C {lab_pin.sym} 2520 170 0 1 {name=l120 lab=comp_hyst}
C {lab_pin.sym} 2520 230 0 1 {name=l121 lab=comp_tail}
C {lab_pin.sym} 2520 200 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l123 lab=comp_level}
C {lab_pin.sym} 2520 -30 0 1 {name=l124 lab=comp_out}
C {lab_pin.sym} 2520 30 0 1 {name=l125 lab=comp_hyst}
C {lab_pin.sym} 2520 0 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M32 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l127 lab=comp_p}
C {lab_pin.sym} 2120 -230 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2120 -170 0 1 {name=l129 lab=comp_p}
C {lab_pin.sym} 2120 -200 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -200 0 0 {name=l131 lab=comp_p}
C {lab_pin.sym} 2320 -230 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 2320 -170 0 1 {name=l133 lab=comp_out}
C {lab_pin.sym} 2320 -200 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l135 lab=en}
C {lab_pin.sym} 2520 -230 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2520 -170 0 1 {name=l137 lab=comp_out}
C {lab_pin.sym} 2520 -200 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l139 lab=en}
C {lab_pin.sym} 3120 70 0 1 {name=l140 lab=en_b}
C {lab_pin.sym} 3120 130 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 3120 100 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -100 0 0 {name=l143 lab=en}
C {lab_pin.sym} 3120 -130 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 3120 -70 0 1 {name=l145 lab=en_b}
C {lab_pin.sym} 3120 -100 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 100 0 0 {name=l147 lab=comp_level}
C {lab_pin.sym} 3420 70 0 1 {name=l148 lab=ready_b}
C {lab_pin.sym} 3420 130 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3420 100 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 100 0 0 {name=l151 lab=ready_b}
C {lab_pin.sym} 3620 70 0 1 {name=l152 lab=ready}
C {lab_pin.sym} 3620 130 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3620 100 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -100 0 0 {name=l155 lab=comp_level}
C {lab_pin.sym} 3420 -130 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 3420 -70 0 1 {name=l157 lab=ready_b}
C {lab_pin.sym} 3420 -100 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l159 lab=ready_b}
C {lab_pin.sym} 3620 -130 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 3620 -70 0 1 {name=l161 lab=ready}
C {lab_pin.sym} 3620 -100 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 100 0 0 {name=l163 lab=en_b}
C {lab_pin.sym} 3920 70 0 1 {name=l164 lab=boost}
C {lab_pin.sym} 3920 130 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3920 100 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 100 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 100 0 0 {name=l167 lab=ready}
C {lab_pin.sym} 4120 70 0 1 {name=l168 lab=boost}
C {lab_pin.sym} 4120 130 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 4120 100 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -300 0 0 {name=l171 lab=en_b}
C {lab_pin.sym} 3920 -330 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 3920 -270 0 1 {name=l173 lab=boost_stack}
C {lab_pin.sym} 3920 -300 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -100 0 0 {name=l175 lab=ready}
C {lab_pin.sym} 3920 -130 0 1 {name=l176 lab=boost_stack}
C {lab_pin.sym} 3920 -70 0 1 {name=l177 lab=boost}
C {lab_pin.sym} 3920 -100 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 100 0 0 {name=l183 lab=band0}
C {lab_pin.sym} 4820 70 0 1 {name=l184 lab=band0_b}
C {lab_pin.sym} 4820 130 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 4820 100 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -100 0 0 {name=l187 lab=band0}
C {lab_pin.sym} 4820 -130 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 4820 -70 0 1 {name=l189 lab=band0_b}
C {lab_pin.sym} 4820 -100 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 100 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 100 0 0 {name=l203 lab=band1}
C {lab_pin.sym} 5520 70 0 1 {name=l204 lab=band1_b}
C {lab_pin.sym} 5520 130 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 5520 100 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -100 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 -100 0 0 {name=l207 lab=band1}
C {lab_pin.sym} 5520 -130 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 5520 -70 0 1 {name=l209 lab=band1_b}
C {lab_pin.sym} 5520 -100 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -250 0 0 {name=M56 l=0.5u w=1.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 -250 0 0 {name=l223 lab=estimate}
C {lab_pin.sym} 6820 -280 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 6820 -220 0 1 {name=l225 lab=estimate}
C {lab_pin.sym} 6820 -250 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 100 0 0 {name=M57 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 100 0 0 {name=l227 lab=vbn}
C {lab_pin.sym} 6820 70 0 1 {name=l228 lab=estimate}
C {lab_pin.sym} 6820 130 0 1 {name=l229 lab=estimate_source}
C {lab_pin.sym} 6820 100 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 300 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 300 0 0 {name=l231 lab=boost}
C {lab_pin.sym} 6820 270 0 1 {name=l232 lab=estimate_source}
C {lab_pin.sym} 6820 330 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 6820 300 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -450 0 0 {name=M59 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 -450 0 0 {name=l235 lab=estimate}
C {lab_pin.sym} 6420 -480 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 6420 -420 0 1 {name=l237 lab=ceiling_tail}
C {lab_pin.sym} 6420 -450 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -250 0 0 {name=M60 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 -250 0 0 {name=l239 lab=vbp}
C {lab_pin.sym} 6320 -280 0 1 {name=l240 lab=ceiling_tail}
C {lab_pin.sym} 6320 -220 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 6320 -250 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -250 0 0 {name=M61 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6480 -250 0 0 {name=l243 lab=estimate}
C {lab_pin.sym} 6520 -280 0 1 {name=l244 lab=ceiling_tail}
C {lab_pin.sym} 6520 -220 0 1 {name=l245 lab=boost_p}
C {lab_pin.sym} 6520 -250 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 0 {name=l263 lab=comp_out}
C {lab_pin.sym} 2820 -230 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 2820 -170 0 1 {name=l265 lab=comp_level}
C {lab_pin.sym} 2820 -200 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=M63 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l267 lab=vbn}
C {lab_pin.sym} 2820 70 0 1 {name=l268 lab=comp_level}
C {lab_pin.sym} 2820 130 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l271 lab=en_b}
C {lab_pin.sym} 2820 270 0 1 {name=l272 lab=comp_level}
C {lab_pin.sym} 2820 330 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -450 0 0 {name=M65 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6980 -450 0 0 {name=lM65g lab=band0_b}
C {lab_pin.sym} 7020 -480 0 1 {name=lM65s lab=vdd}
C {lab_pin.sym} 7020 -420 0 1 {name=lM65d lab=estimate_a}
C {lab_pin.sym} 7020 -450 0 1 {name=lM65b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -250 0 0 {name=M66 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6980 -250 0 0 {name=lM66g lab=estimate}
C {lab_pin.sym} 7020 -280 0 1 {name=lM66s lab=estimate_a}
C {lab_pin.sym} 7020 -220 0 1 {name=lM66d lab=estimate}
C {lab_pin.sym} 7020 -250 0 1 {name=lM66b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -450 0 0 {name=M67 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 -450 0 0 {name=lM67g lab=band1_b}
C {lab_pin.sym} 7220 -480 0 1 {name=lM67s lab=vdd}
C {lab_pin.sym} 7220 -420 0 1 {name=lM67d lab=estimate_b}
C {lab_pin.sym} 7220 -450 0 1 {name=lM67b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -250 0 0 {name=M68 l=0.5u w=0.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 -250 0 0 {name=lM68g lab=estimate}
C {lab_pin.sym} 7220 -280 0 1 {name=lM68s lab=estimate_b}
C {lab_pin.sym} 7220 -220 0 1 {name=lM68d lab=estimate}
C {lab_pin.sym} 7220 -250 0 1 {name=lM68b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -400 0 0 {name=M82 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 -400 0 0 {name=lM82g lab=iref}
C {lab_pin.sym} 7620 -430 0 1 {name=lM82d lab=down_tail}
C {lab_pin.sym} 7620 -370 0 1 {name=lM82s lab=vss}
C {lab_pin.sym} 7620 -400 0 1 {name=lM82b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -400 0 0 {name=M83 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7780 -400 0 0 {name=lM83g lab=replica}
C {lab_pin.sym} 7820 -430 0 1 {name=lM83d lab=down_a}
C {lab_pin.sym} 7820 -370 0 1 {name=lM83s lab=down_tail}
C {lab_pin.sym} 7820 -400 0 1 {name=lM83b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 -400 0 0 {name=M84 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7980 -400 0 0 {name=lM84g lab=vref}
C {lab_pin.sym} 8020 -430 0 1 {name=lM84d lab=down_b}
C {lab_pin.sym} 8020 -370 0 1 {name=lM84s lab=down_tail}
C {lab_pin.sym} 8020 -400 0 1 {name=lM84b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 -400 0 0 {name=M85 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8180 -400 0 0 {name=lM85g lab=down_a}
C {lab_pin.sym} 8220 -370 0 1 {name=lM85d lab=down_a}
C {lab_pin.sym} 8220 -430 0 1 {name=lM85s lab=vdd}
C {lab_pin.sym} 8220 -400 0 1 {name=lM85b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -400 0 0 {name=M86 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8380 -400 0 0 {name=lM86g lab=down_a}
C {lab_pin.sym} 8420 -370 0 1 {name=lM86d lab=down_b}
C {lab_pin.sym} 8420 -430 0 1 {name=lM86s lab=vdd}
C {lab_pin.sym} 8420 -400 0 1 {name=lM86b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -100 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 -100 0 0 {name=lM87g lab=down_b}
C {lab_pin.sym} 7620 -70 0 1 {name=lM87d lab=down}
C {lab_pin.sym} 7620 -130 0 1 {name=lM87s lab=vdd}
C {lab_pin.sym} 7620 -100 0 1 {name=lM87b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -100 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7780 -100 0 0 {name=lM88g lab=down_b}
C {lab_pin.sym} 7820 -130 0 1 {name=lM88d lab=down}
C {lab_pin.sym} 7820 -70 0 1 {name=lM88s lab=vss}
C {lab_pin.sym} 7820 -100 0 1 {name=lM88b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 -100 0 0 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7980 -100 0 0 {name=lM89g lab=down}
C {lab_pin.sym} 8020 -130 0 1 {name=lM89d lab=vbp}
C {lab_pin.sym} 8020 -70 0 1 {name=lM89s lab=down_s}
C {lab_pin.sym} 8020 -100 0 1 {name=lM89b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -100 0 0 {name=M90 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 -100 0 0 {name=lM90g lab=iref}
C {lab_pin.sym} 8220 -130 0 1 {name=lM90d lab=down_s}
C {lab_pin.sym} 8220 -70 0 1 {name=lM90s lab=vss}
C {lab_pin.sym} 8220 -100 0 1 {name=lM90b lab=vss}
