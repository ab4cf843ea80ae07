.subckt tripgen vdd vss vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0

* lower threshold
* long diode in weak inversion at i_h, 0.6 um wide so vth_lo stays near 0.3 V and the window top below 0.62 V at ss_cold
xlo vth_lo vth_lo vss vss sg13_lv_nmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* window resistor r_h, i_h from the bias block enters at vth_hi_r
* 8 x 43.5 um of 0.5 um rhigh, so v_h = 0.15 V at i_h = 128 nA in the typical model
xrh1 vth_hi_r h1 vss rhigh w=0.5u l=43.5u
xrh2 h1 h2 vss rhigh w=0.5u l=43.5u
xrh3 h2 h3 vss rhigh w=0.5u l=43.5u
xrh4 h3 h4 vss rhigh w=0.5u l=43.5u
xrh5 h4 h5 vss rhigh w=0.5u l=43.5u
xrh6 h5 h6 vss rhigh w=0.5u l=43.5u
xrh7 h6 h7 vss rhigh w=0.5u l=43.5u
xrh8 h7 vth_lo vss rhigh w=0.5u l=43.5u

* compensation difference, i_r - i_i
* the reference copy sources i_r into diff and the input copy sinks i_i, so this diode carries the
* difference and turns off over range instead of reversing
xcd dgate dgate vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* level shift with its gate on vss, so diff sits one pmos v_sg above the mirror gate and the input
* cell's nmos copy keeps its cascodes saturated to within about 2 nA of full scale at ff_hot.
* 0.3/20 um holds diff below 0.6 V at ss_cold, where the reference cell's pmos copy still sources i_r
xls dgate vss diff diff sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sink copy at the lower end of r_c, 1:1 with the diode
* 0.3/20 um keeps vgs above 3 ut down to 1 nA at ff_hot, where a wider diode let the copies run ahead
xcs sink dgate vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* both copies cascoded from vth_hi_r, so their drains sit at the same voltage
* without this the sink and the pmos source differed by 4 % and the difference moved v_h with the input
xcsc vth_hi_r vth_hi_r sink vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* fold copy into the pmos diode
xcf foldc dgate vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcfc fold vth_hi_r foldc vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos diode and source copy at the upper end of r_c, 1:1, same reason
xpd fold fold vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xps vth_hi_i fold vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trimmed r_c
* r_c = (1 + trim) x 110 kohm in the model, 110 to 880 kohm, centred on the loop delay of the extracted core at typical
xrc0 vth_hi_i c1 vss rhigh w=0.5u l=32u
xrc1 c1 c2 vss rhigh w=0.5u l=32u
xrc2a c2 c3 vss rhigh w=0.5u l=32u
xrc2b c3 c4 vss rhigh w=0.5u l=32u
xrc4a c4 c5 vss rhigh w=0.5u l=32u
xrc4b c5 c6 vss rhigh w=0.5u l=32u
xrc4c c6 c7 vss rhigh w=0.5u l=32u
xrc4d c7 vth_hi_r vss rhigh w=0.5u l=32u

* trim switches, a code bit of 0 shorts its segment
* transmission gates, because at ss_cold neither device alone is well on at 0.5 V.
* 2 um wide for an on-resistance well below the 62 kohm unit, 0.13 um long because they never switch in use
xs0n c1 trim0b c2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs0p c1 trim0x c2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1n c2 trim1b c4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p c2 trim1x c4 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n c4 trim2b vth_hi_r vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p c4 trim2x vth_hi_r vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim input buffers
* minimum-length inverters, 1:2 n to p, because the trim inputs are static
xi0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xj0n trim0x trim0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xj0p trim0x trim0b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xj1n trim1x trim1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xj1p trim1x trim1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xj2n trim2x trim2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xj2p trim2x trim2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold decoupling
* sized against the select node's own charge, about 24 fF times v_h once a period, so that the other
* comparator's decision moves no threshold by more than 0.5 mv. vth_lo takes the kicks of both
* comparators and gets two units. 60 um units stay within the kit's 5,625 um2 a mim device
xdlo1 vth_lo vss cap_cmim w=60u l=60u
xdlo2 vth_lo vss cap_cmim w=60u l=60u
xdhr vth_hi_r vss cap_cmim w=60u l=60u
xdhi vth_hi_i vss cap_cmim w=60u l=60u

.ends tripgen
