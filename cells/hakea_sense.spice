.subckt hakea_sense sbl sblb sae dout vddp vss

* ENABLE
xsen saeb sae vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsep saeb sae vddp vddp sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* TAIL
xtail tail saeb vddp vddp sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* INPUT PAIR
* 2 um / 0.3 um a side gives sigma(ln ID) 0.0235 at VSG 0.6 (tables/mismatch.txt), about 2.5 mV of
* threshold a device at gm/ID near 9 (tables/gmid.txt) and 3.5 mV for the pair. Each side is two 1 um
* fingers placed in one row as A B B A (xina1 xinb1 xinb2 xina2) around a common centroid.
xina1 mida sbl tail vddp sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinb1 midb sblb tail vddp sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinb2 midb sblb tail vddp sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xina2 mida sbl tail vddp sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH
xlpa outa outb mida vddp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpb outb outa midb vddp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlna outa outb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlnb outb outa vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* RESET
* The outputs and the pair's drains are held at ground while sae is low.
xrsa outa saeb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsb outb saeb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrma mida saeb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrmb midb saeb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT LATCH
* NOR set-reset latch, so the two low outputs of a reset StrongARM hold the last result.
* outb wins when sbl is above sblb and pulls holdb low, so dout = 1. The set and reset devices are
* 0.6 um because the StrongARM outputs rise slowly at ss and -40 C, and 0.3 um cost about 30 ps.
xqna hold outa vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqnb hold holdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqpa holdp outa vddp vddp sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xqpb hold holdb holdp vddp sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbna holdb outb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbnb holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbpa holdbp outb vddp vddp sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbpb holdb hold holdbp vddp sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* OUTPUT DRIVER
* 1.6 um PMOS swings the 10 fF pin load in about 0.12 ns at ss and -40 C (tables/delay.txt)
xon dout holdb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xop dout holdb vddp vddp sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

.ends
