.subckt hakea_dec_inv a y vddp vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp y a vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

.subckt hakea_dec_nand2 a b y vddp vss wn=0.6u wp=0.6u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y b vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

.subckt hakea_dec_nand3 a b c y vddp vss wn=0.9u wp=0.6u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y b vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpc y c vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

.subckt hakea_dec_nor2 a b y vddp vss wn=0.3u wp=1.2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa mid a vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y b mid vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

.subckt hakea_dec_nor3 a b c y vddp vss wn=0.3u wp=1.5u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa mid1 a vddp vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb mid2 b mid1 vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpc y c mid2 vddp sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* Timer stage: two inverters of long devices, about 0.3 ns at 0.5 um and typical
.subckt hakea_dec_delay a y vddp vss l=0.5u
xn1 mid a vss vss sg13_lv_nmos w=0.3u l={l} as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1 mid a vddp vddp sg13_lv_pmos w=0.6u l={l} as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y mid vss vss sg13_lv_nmos w=0.3u l={l} as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 y mid vddp vddp sg13_lv_pmos w=0.6u l={l} as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

.subckt hakea_wldrv rdb wrb clampv wl vwl vddp vss

* READ PULL-UP
* The PMOS sits in a well on vddp, so its body effect leaves little overdrive at the low codes. An NMOS
* beside it carries the first part of the rise there, and the PMOS finishes it at the high codes.
* The NMOS is the wider because the low codes lean on it. From rdb to 90 % of vwl takes 0.18 ns at
* code 15 and 0.49 ns at code 3 (ss, -40 C).
* The NMOS is also released by clampv, so the clamp only has to beat the PMOS.
* Both devices on clampv are thick oxide, because clampv sits at VDD through retention while vddp is
* off. The series PMOS is 12 um at the shortest thick-oxide length, so that rd rises as fast as with a
* 1.2 um thin-oxide device at ss and -40 C.
xrdna rd rdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdnb rd clampv vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xrdpa rdmid clampv vddp vddp sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xrdpb rd rdb rdmid vddp sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdp wl rdb vwl vddp sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrdn vwl rd wl vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WRITE PULL-UP
xwr wl wrb vddp vddp sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* PULL-DOWN AND CLAMP
xdn1 wl rdb dmid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 dmid wrb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Holds wl under 0.1 V against a write pull-up that is wrongly on, and under 0.2 V against the read
* PMOS at the top code (sf). Thick oxide, because a thin gate at VDD through retention leaks about
* 0.37 nA per um at ff and 85 C. At VGS 1.08 V and sf it takes 32 um (73 and 103 mV), folded in
* four fingers to keep the drain on wl small.
xcl wl clampv vss vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
.ends

.subckt hakea_decoder vddp vwl vss clk a0 a1 a2 a3 a4 rd wr clampv wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7 boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15 sae pdis0 pdis1 csel0 csel1 we

* REQUEST
* rd and wr are exclusive here as well, so the two pull-ups of a driver never conduct together.
xrdi rd rdn vddp vss hakea_dec_inv
xwri wr wrn vddp vss hakea_dec_inv
xrdok rdn wr clampv rdok vddp vss hakea_dec_nor3
xwrok wrn rd clampv wrok vddp vss hakea_dec_nor3
xanyn rdok wrok anyokb vddp vss hakea_dec_nor2
xanyi anyokb anyok vddp vss hakea_dec_inv

* CLOCK PHASES
* clkd rises after the address registers have settled (0.4 ns), so the old address is never decoded.
* The later taps let the boost and then the columns fall after the wordline at the falling edge.
xck0 clk clkb vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xck1 clkb clkbuf vddp vss hakea_dec_inv wn=1.5u wp=3u
xckd1 clkbuf ckd1 vddp vss hakea_dec_delay l=0.3u
xckd2 ckd1 clkdraw vddp vss hakea_dec_delay l=0.3u
xckdb clkdraw clkdb vddp vss hakea_dec_inv
xckd clkdb clkd vddp vss hakea_dec_inv wn=1u wp=2u
xckl1 clkd clkwl vddp vss hakea_dec_delay l=0.25u
xckw1 clkwl ckw1 vddp vss hakea_dec_delay l=0.25u
xckw2 ckw1 ckw2 vddp vss hakea_dec_delay l=0.25u
xckw3 ckw2 clkwe vddp vss hakea_dec_delay l=0.25u
xckc1 clkwe clkcol vddp vss hakea_dec_delay l=0.25u
* The read wordline trails the boost by about 0.6 ns at ss, for vcell to come up first.
xckr1 clkd clkrd vddp vss hakea_dec_delay l=0.4u

* ADDRESS
xa0n a0 a0n vddp vss hakea_dec_inv wn=1u wp=2u
xa1n a1 a1n vddp vss hakea_dec_inv wn=1u wp=2u
xa2n a2 a2n vddp vss hakea_dec_inv wn=1u wp=2u
xa3n a3 a3n vddp vss hakea_dec_inv wn=1u wp=2u
xa4n a4 a4n vddp vss hakea_dec_inv wn=1u wp=2u
xa0p a0n a0p vddp vss hakea_dec_inv wn=1u wp=2u

* PREDECODE
* One NOR from the registers, so the lines settle before clkd. Each drives 20 gates of its four rows.
xpa0 a1 a2 pa0 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpa1 a1n a2 pa1 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpa2 a1 a2n pa2 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpa3 a1n a2n pa3 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpb0 a3 a4 pb0 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpb1 a3n a4 pb1 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpb2 a3 a4n pb2 vddp vss hakea_dec_nor2 wn=1u wp=4u
xpb3 a3n a4n pb3 vddp vss hakea_dec_nor2 wn=1u wp=4u

* BOOST REQUEST
xbgn rdok clkd boostgob vddp vss hakea_dec_nand2 wn=1u wp=1u
xbg boostgob boostgo vddp vss hakea_dec_inv wn=2u wp=4u

* ROW AND PARITY
* Settled long before the wordline enables, so only a NAND2 a word is left on the wordline path
xrsn0 pa0 pb0 rowb0 vddp vss hakea_dec_nand2
xrs0 rowb0 row0 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn1 pa1 pb0 rowb1 vddp vss hakea_dec_nand2
xrs1 rowb1 row1 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn2 pa2 pb0 rowb2 vddp vss hakea_dec_nand2
xrs2 rowb2 row2 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn3 pa3 pb0 rowb3 vddp vss hakea_dec_nand2
xrs3 rowb3 row3 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn4 pa0 pb1 rowb4 vddp vss hakea_dec_nand2
xrs4 rowb4 row4 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn5 pa1 pb1 rowb5 vddp vss hakea_dec_nand2
xrs5 rowb5 row5 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn6 pa2 pb1 rowb6 vddp vss hakea_dec_nand2
xrs6 rowb6 row6 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn7 pa3 pb1 rowb7 vddp vss hakea_dec_nand2
xrs7 rowb7 row7 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn8 pa0 pb2 rowb8 vddp vss hakea_dec_nand2
xrs8 rowb8 row8 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn9 pa1 pb2 rowb9 vddp vss hakea_dec_nand2
xrs9 rowb9 row9 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn10 pa2 pb2 rowb10 vddp vss hakea_dec_nand2
xrs10 rowb10 row10 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn11 pa3 pb2 rowb11 vddp vss hakea_dec_nand2
xrs11 rowb11 row11 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn12 pa0 pb3 rowb12 vddp vss hakea_dec_nand2
xrs12 rowb12 row12 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn13 pa1 pb3 rowb13 vddp vss hakea_dec_nand2
xrs13 rowb13 row13 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn14 pa2 pb3 rowb14 vddp vss hakea_dec_nand2
xrs14 rowb14 row14 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrsn15 pa3 pb3 rowb15 vddp vss hakea_dec_nand2
xrs15 rowb15 row15 vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xrok0 rdok a0n rdok0b vddp vss hakea_dec_nand2
xrok0i rdok0b rdok0 vddp vss hakea_dec_inv
xrok1 rdok a0p rdok1b vddp vss hakea_dec_nand2
xrok1i rdok1b rdok1 vddp vss hakea_dec_inv
xwok0 wrok a0n wrok0b vddp vss hakea_dec_nand2
xwok0i wrok0b wrok0 vddp vss hakea_dec_inv
xwok1 wrok a0p wrok1b vddp vss hakea_dec_nand2
xwok1i wrok1b wrok1 vddp vss hakea_dec_inv

* WORDLINE ENABLES
* Each enable is gated by clk itself, so every wordline falls first at the falling edge.
xrw0n rdok0 clkbuf clkrd rdwl0b vddp vss hakea_dec_nand3 wn=1.5u wp=1u
xrw0 rdwl0b rdwl0 vddp vss hakea_dec_inv wn=2u wp=4u
xrw1n rdok1 clkbuf clkrd rdwl1b vddp vss hakea_dec_nand3 wn=1.5u wp=1u
xrw1 rdwl1b rdwl1 vddp vss hakea_dec_inv wn=2u wp=4u
xww0n wrok0 clkbuf clkwl wrwl0b vddp vss hakea_dec_nand3 wn=1.5u wp=1u
xww0 wrwl0b wrwl0 vddp vss hakea_dec_inv wn=2u wp=4u
xww1n wrok1 clkbuf clkwl wrwl1b vddp vss hakea_dec_nand3 wn=1.5u wp=1u
xww1 wrwl1b wrwl1 vddp vss hakea_dec_inv wn=2u wp=4u
xrwn rdok clkbuf clkrd rdwlb vddp vss hakea_dec_nand3
xrw rdwlb rdwl vddp vss hakea_dec_inv

* WRITE ENABLE
xwen wrok clkwe web vddp vss hakea_dec_nand2
xwe web we vddp vss hakea_dec_inv wn=1u wp=2u

* COLUMNS
xcpn clkd clkcol colphaseb vddp vss hakea_dec_nor2
xcp colphaseb colphase vddp vss hakea_dec_inv wn=0.6u wp=1.2u
xany0 anyok a0n any0b vddp vss hakea_dec_nand2
xany0i any0b any0 vddp vss hakea_dec_inv
xany1 anyok a0p any1b vddp vss hakea_dec_nand2
xany1i any1b any1 vddp vss hakea_dec_inv
xpdis0 any0 colphase pdis0 vddp vss hakea_dec_nand2 wn=2u wp=2u
xcsel0 pdis0 csel0 vddp vss hakea_dec_inv wn=1u wp=2u
xpdis1 any1 colphase pdis1 vddp vss hakea_dec_nand2 wn=2u wp=2u
xcsel1 pdis1 csel1 vddp vss hakea_dec_inv wn=1u wp=2u

* SENSE TIMER
* Started with the read wordlines. Seven stages give the weakest cell 2.0 ns from the wordline's 90 %
* point to sae at code 8, ss and -40 C, and 1.86 ns at code 3, where the wordline rises more slowly.
xsd1 rdwl sd1 vddp vss hakea_dec_delay l=0.5u
xsd2 sd1 sd2 vddp vss hakea_dec_delay l=0.5u
xsd3 sd2 sd3 vddp vss hakea_dec_delay l=0.5u
xsd4 sd3 sd4 vddp vss hakea_dec_delay l=0.5u
xsd5 sd4 sd5 vddp vss hakea_dec_delay l=0.5u
xsd6 sd5 sd6 vddp vss hakea_dec_delay l=0.5u
xsd7 sd6 saetimer vddp vss hakea_dec_delay l=0.5u
xsaen rdok colphase saetimer saeb vddp vss hakea_dec_nand3
xsae saeb sae vddp vss hakea_dec_inv wn=1u wp=2u

* ROW BOOST
xbn0 pa0 pb0 boostgo boostb0 vddp vss hakea_dec_nand3
xb0 boostb0 boost0 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn1 pa1 pb0 boostgo boostb1 vddp vss hakea_dec_nand3
xb1 boostb1 boost1 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn2 pa2 pb0 boostgo boostb2 vddp vss hakea_dec_nand3
xb2 boostb2 boost2 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn3 pa3 pb0 boostgo boostb3 vddp vss hakea_dec_nand3
xb3 boostb3 boost3 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn4 pa0 pb1 boostgo boostb4 vddp vss hakea_dec_nand3
xb4 boostb4 boost4 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn5 pa1 pb1 boostgo boostb5 vddp vss hakea_dec_nand3
xb5 boostb5 boost5 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn6 pa2 pb1 boostgo boostb6 vddp vss hakea_dec_nand3
xb6 boostb6 boost6 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn7 pa3 pb1 boostgo boostb7 vddp vss hakea_dec_nand3
xb7 boostb7 boost7 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn8 pa0 pb2 boostgo boostb8 vddp vss hakea_dec_nand3
xb8 boostb8 boost8 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn9 pa1 pb2 boostgo boostb9 vddp vss hakea_dec_nand3
xb9 boostb9 boost9 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn10 pa2 pb2 boostgo boostb10 vddp vss hakea_dec_nand3
xb10 boostb10 boost10 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn11 pa3 pb2 boostgo boostb11 vddp vss hakea_dec_nand3
xb11 boostb11 boost11 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn12 pa0 pb3 boostgo boostb12 vddp vss hakea_dec_nand3
xb12 boostb12 boost12 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn13 pa1 pb3 boostgo boostb13 vddp vss hakea_dec_nand3
xb13 boostb13 boost13 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn14 pa2 pb3 boostgo boostb14 vddp vss hakea_dec_nand3
xb14 boostb14 boost14 vddp vss hakea_dec_inv wn=0.5u wp=1u
xbn15 pa3 pb3 boostgo boostb15 vddp vss hakea_dec_nand3
xb15 boostb15 boost15 vddp vss hakea_dec_inv wn=0.5u wp=1u

* WORDLINES
xrd0 row0 rdwl0 rdb0 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr0 row0 wrwl0 wrb0 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv0 rdb0 wrb0 clampv wl0 vwl vddp vss hakea_wldrv
xrd1 row0 rdwl1 rdb1 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr1 row0 wrwl1 wrb1 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv1 rdb1 wrb1 clampv wl1 vwl vddp vss hakea_wldrv
xrd2 row1 rdwl0 rdb2 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr2 row1 wrwl0 wrb2 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv2 rdb2 wrb2 clampv wl2 vwl vddp vss hakea_wldrv
xrd3 row1 rdwl1 rdb3 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr3 row1 wrwl1 wrb3 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv3 rdb3 wrb3 clampv wl3 vwl vddp vss hakea_wldrv
xrd4 row2 rdwl0 rdb4 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr4 row2 wrwl0 wrb4 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv4 rdb4 wrb4 clampv wl4 vwl vddp vss hakea_wldrv
xrd5 row2 rdwl1 rdb5 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr5 row2 wrwl1 wrb5 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv5 rdb5 wrb5 clampv wl5 vwl vddp vss hakea_wldrv
xrd6 row3 rdwl0 rdb6 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr6 row3 wrwl0 wrb6 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv6 rdb6 wrb6 clampv wl6 vwl vddp vss hakea_wldrv
xrd7 row3 rdwl1 rdb7 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr7 row3 wrwl1 wrb7 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv7 rdb7 wrb7 clampv wl7 vwl vddp vss hakea_wldrv
xrd8 row4 rdwl0 rdb8 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr8 row4 wrwl0 wrb8 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv8 rdb8 wrb8 clampv wl8 vwl vddp vss hakea_wldrv
xrd9 row4 rdwl1 rdb9 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr9 row4 wrwl1 wrb9 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv9 rdb9 wrb9 clampv wl9 vwl vddp vss hakea_wldrv
xrd10 row5 rdwl0 rdb10 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr10 row5 wrwl0 wrb10 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv10 rdb10 wrb10 clampv wl10 vwl vddp vss hakea_wldrv
xrd11 row5 rdwl1 rdb11 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr11 row5 wrwl1 wrb11 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv11 rdb11 wrb11 clampv wl11 vwl vddp vss hakea_wldrv
xrd12 row6 rdwl0 rdb12 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr12 row6 wrwl0 wrb12 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv12 rdb12 wrb12 clampv wl12 vwl vddp vss hakea_wldrv
xrd13 row6 rdwl1 rdb13 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr13 row6 wrwl1 wrb13 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv13 rdb13 wrb13 clampv wl13 vwl vddp vss hakea_wldrv
xrd14 row7 rdwl0 rdb14 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr14 row7 wrwl0 wrb14 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv14 rdb14 wrb14 clampv wl14 vwl vddp vss hakea_wldrv
xrd15 row7 rdwl1 rdb15 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr15 row7 wrwl1 wrb15 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv15 rdb15 wrb15 clampv wl15 vwl vddp vss hakea_wldrv
xrd16 row8 rdwl0 rdb16 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr16 row8 wrwl0 wrb16 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv16 rdb16 wrb16 clampv wl16 vwl vddp vss hakea_wldrv
xrd17 row8 rdwl1 rdb17 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr17 row8 wrwl1 wrb17 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv17 rdb17 wrb17 clampv wl17 vwl vddp vss hakea_wldrv
xrd18 row9 rdwl0 rdb18 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr18 row9 wrwl0 wrb18 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv18 rdb18 wrb18 clampv wl18 vwl vddp vss hakea_wldrv
xrd19 row9 rdwl1 rdb19 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr19 row9 wrwl1 wrb19 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv19 rdb19 wrb19 clampv wl19 vwl vddp vss hakea_wldrv
xrd20 row10 rdwl0 rdb20 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr20 row10 wrwl0 wrb20 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv20 rdb20 wrb20 clampv wl20 vwl vddp vss hakea_wldrv
xrd21 row10 rdwl1 rdb21 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr21 row10 wrwl1 wrb21 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv21 rdb21 wrb21 clampv wl21 vwl vddp vss hakea_wldrv
xrd22 row11 rdwl0 rdb22 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr22 row11 wrwl0 wrb22 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv22 rdb22 wrb22 clampv wl22 vwl vddp vss hakea_wldrv
xrd23 row11 rdwl1 rdb23 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr23 row11 wrwl1 wrb23 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv23 rdb23 wrb23 clampv wl23 vwl vddp vss hakea_wldrv
xrd24 row12 rdwl0 rdb24 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr24 row12 wrwl0 wrb24 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv24 rdb24 wrb24 clampv wl24 vwl vddp vss hakea_wldrv
xrd25 row12 rdwl1 rdb25 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr25 row12 wrwl1 wrb25 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv25 rdb25 wrb25 clampv wl25 vwl vddp vss hakea_wldrv
xrd26 row13 rdwl0 rdb26 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr26 row13 wrwl0 wrb26 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv26 rdb26 wrb26 clampv wl26 vwl vddp vss hakea_wldrv
xrd27 row13 rdwl1 rdb27 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr27 row13 wrwl1 wrb27 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv27 rdb27 wrb27 clampv wl27 vwl vddp vss hakea_wldrv
xrd28 row14 rdwl0 rdb28 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr28 row14 wrwl0 wrb28 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv28 rdb28 wrb28 clampv wl28 vwl vddp vss hakea_wldrv
xrd29 row14 rdwl1 rdb29 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr29 row14 wrwl1 wrb29 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv29 rdb29 wrb29 clampv wl29 vwl vddp vss hakea_wldrv
xrd30 row15 rdwl0 rdb30 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr30 row15 wrwl0 wrb30 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv30 rdb30 wrb30 clampv wl30 vwl vddp vss hakea_wldrv
xrd31 row15 rdwl1 rdb31 vddp vss hakea_dec_nand2 wn=2u wp=1.5u
xwr31 row15 wrwl1 wrb31 vddp vss hakea_dec_nand2 wn=1u wp=1u
xdrv31 rdb31 wrb31 clampv wl31 vwl vddp vss hakea_wldrv
.ends
