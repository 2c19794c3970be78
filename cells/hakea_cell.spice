.subckt hakea_half bl wl in out vcell vdd vss
* Pull-up: its off current against the access device's sets the hold ratio. At 0.5/0.45 the hold bench
* found 2 of 200 low nodes above 80 mV at sf and 85 C (108 mV worst), so the channel is 0.8 um long and
* 1 um wide. That keeps the on current of 0.5/0.45 (6.5 against 6.6 uA at |VGS| 1.2 V, tables/gmid.txt),
* which holds the high node against a +3 sigma access device at fs during a boosted read, and leaks about
* a third as much at sf and 85 C (tables/off_current.txt), 26 mV worst of 200.
xpu out in vcell vdd sg13_hv_pmos w=1u l=0.8u as=0.4p ad=0.4p ps=2.8u pd=2.8u
* Access: 0.3/0.13 leaks 406 pA at ff and 85 C, less than 0.15 um (427 pA) because of the narrow-width
* effect, and a longer channel leaks more in this process (tables/off_current.txt). Its sigma(ln ID) at
* read bias is 0.16 against 0.20 (tables/mismatch.txt), so the -3 sigma cell keeps 62 % of the nominal
* read current. At the wordline level of the slow corner (about 0.59 V) it runs in moderate inversion
* (gm/ID near 17 at ss and -40 C, tables/gmid.txt), so a 40 mV rise of the bitline costs about half of
* its current rather than the factor of about 5 of weak inversion.
xpg bl wl out vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt hakea_cell bl blb wl vcell vdd vss
xleft bl wl qb q vcell vdd vss hakea_half
xright blb wl q qb vcell vdd vss hakea_half
.ends
