.subckt hakea_colslice bl0 blb0 bl1 blb1 pdis0 pdis1 csel0 csel1 we din clampv sbl sblb vddp vss

* PREDISCHARGE
* 0.3 um returns a written bitline (about 10 fF) from vddp in under 0.5 ns (tables/delay.txt: 13 ps per fF at 1 um)
xpd0 bl0 pdis0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdb0 blb0 pdis0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd1 bl1 pdis1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdb1 blb1 pdis1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RETENTION CLAMPS
* Thick oxide, because clampv sits at VDD through the whole of retention and a thin gate leaks there
* (about 0.37 nA per um at ff and 85 C). They only sink the idle column's leakage (16 x 0.43 nA at ff,
* tables/off_current.txt), so the smallest hv device serves.
xcl0 bl0 clampv vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xclb0 blb0 clampv vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xcl1 bl1 clampv vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xclb1 blb1 clampv vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* COLUMN SELECT
xci0n cselb0 csel0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xci0p cselb0 csel0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xci1n cselb1 csel1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xci1p cselb1 csel1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* 2:1 MUX
* Transmission gates, so the write driver lifts the bitline to the full vddp. Reads near ground pass
* through the NMOS alone (3 kohm at 0.4 um, under 2 mV at the cell's 1 uA), and the PMOS only adds junction.
xmn0 bl0 csel0 sbl vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnb0 blb0 csel0 sblb vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp0 bl0 cselb0 sbl vddp sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpb0 blb0 cselb0 sblb vddp sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn1 bl1 csel1 sbl vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnb1 blb1 csel1 sblb vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp1 bl1 cselb1 sbl vddp sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpb1 blb1 cselb1 sblb vddp sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* SENSED NODE RESET
* Nothing else holds sbl and sblb while both columns are deselected, and a node charged up by the write
* driver's off current would share its charge onto the next released bitline. Ground them until a csel rises.
xsn1 idle csel0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn2 idle csel1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 idlep csel0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsp2 idle csel1 idlep vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsr sbl idle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrb sblb idle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WRITE DATA GATING
xdin dinb din vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdip dinb din vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw1n1 w1b we w1s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw1n2 w1s din vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw1p1 w1b we vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw1p2 w1b din vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw0n1 w0b we w0s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw0n2 w0s dinb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw0p1 w0b we vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw0p2 w0b dinb vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw1in w1 w1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw1ip w1 w1b vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw0in w0 w0b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw0ip w0 w0b vddp vddp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WRITE DRIVER
* Every driver is off while we is low, so it adds only its junction to the sensed node.
* 1 um lifts about 15 fF through the mux in about 0.2 ns (tables/delay.txt: 12 ps per fF at 1 um)
xwp sbl w1b vddp vddp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwpb sblb w0b vddp vddp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um pulls the 0 side's node down against an hv_pmos pull-up at VRET (about 1 uA, tables/gmid.txt)
xwn sbl w0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwnb sblb w1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
