.subckt steer vdd vss iin out dir park pcopy ncopy

* the mirror cascodes take their gates from the cell's own gate lines (gate_n, pgate), so every mirror
* drain tracks the input stack at every current. a fixed cascode gate bends the nmos gain by percents
* at 1 nA in this kit. the pin holds the far drains of the fold and the nmos copy.

* nmos input stack
* the pin diode sets the gate of the upper cascodes, one cascode drop above the mirror gate line,
* so the cell biases itself from its own input and has no zero-current state
xmc2in iin iin gate_n vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmc2fold and xmc2ncopy
xmnin xin gate_n vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 400 um2 for matching, narrow so the gate line sits near 0.3 V at 32 nA, the pin one cascode drop above
xmcin gate_n gate_n xin vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ten times the mirror w/l, which puts xin near 0.1 V

* sink leg
xmnsink xsink gate_n vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xmnin
xmcsink sinkd gate_n xsink vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmcin

* fold into the pmos stack
xmnfold xfold gate_n vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xmnin
xmcfold wfold gate_n xfold vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmcin
xmc2fold pgate iin wfold vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* holds wfold near the pin voltage, which pgate is far above

* nmos copy
xmncopy xncopy gate_n vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same device as xmnin for an exact 1x
xmcncopy wncopy gate_n xncopy vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmcin
xmc2ncopy ncopy iin wncopy vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmc2fold

* pmos input stack
xmpin ypin pgate vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched mirror, 135 um2, a third of the nmos area for equal mismatch
xmcpin pgate pgate ypin vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* cascode, about 50x the mirror's w/l for a 0.15 V mirror drop

* source leg
xmpsrc ysrc pgate vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpin
xmcpsrc srcd pgate ysrc vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpin

* pmos copy
xmpcopy ypcopy pgate vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same device as xmpin for an exact 1x
xmcpcopy pcopy pgate ypcopy vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpin

* sink switches
* the dumped sink current is drawn from vdd, so the mirror never stops
xmswko out sinkon sinkd vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* small for low charge injection, still passes 1 uA
xmswkd vdd sinkb sinkd vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* matched to xmswko

* source switches
* the dumped source current goes to vss, which holds srcd near the ramp voltage
xmswso out srcb srcd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* small for low charge injection, still passes 1 uA
xmswsd vss srcon srcd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* matched to xmswso

* park inverter
xmlpark1 parkb park vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlpark2 parkb park vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long gates keep the logic leakage low at ff_hot

* sink enable, nand of dir and parkb
xmlnand1 sinkb dir vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlnand2 sinkb parkb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlnand3 sinkb dir nandmid vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlnand4 nandmid parkb vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlsink1 sinkon sinkb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlsink2 sinkon sinkb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* source enable, nor of dir and park
xmlnor1 normid dir vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmlnor2 srcon park normid vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmlnor3 srcon dir vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlnor4 srcon park vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlsrc1 srcb srcon vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlsrc2 srcb srcon vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
xcw_xin xin vss cparasitic c=3f
xcw_gate_n gate_n vss cparasitic c=8f
xcw_xsink xsink vss cparasitic c=3f
xcw_xfold xfold vss cparasitic c=3f
xcw_xncopy xncopy vss cparasitic c=3f
xcw_wfold wfold vss cparasitic c=1f
xcw_wncopy wncopy vss cparasitic c=1f
xcw_pgate pgate vss cparasitic c=8f
xcw_ypin ypin vss cparasitic c=2f
xcw_ysrc ysrc vss cparasitic c=2f
xcw_ypcopy ypcopy vss cparasitic c=2f
xcw_sinkd sinkd vss cparasitic c=2f
xcw_srcd srcd vss cparasitic c=2f
xcw_parkb parkb vss cparasitic c=1f
xcw_sinkb sinkb vss cparasitic c=1f
xcw_sinkon sinkon vss cparasitic c=1f
xcw_srcon srcon vss cparasitic c=1f
xcw_srcb srcb vss cparasitic c=1f
xcw_nandmid nandmid vss cparasitic c=0.5f
xcw_normid normid vss cparasitic c=0.5f

.ends steer
