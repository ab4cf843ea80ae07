.subckt comparator vdd vss inp vth_hi vth_lo out ibias

* bias and tail
xbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 32 nA in weak inversion, one square
xtail tail ibias vdd vdd sg13_lv_pmos w=7u l=4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 7/4 of xbias, 56 nA holds the delay against the larger loads

* input pair, bulk on its own well at the tail
xinput_ramp drain_ramp inp tail tail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion keeps vsg near 0.3 V at 0.62 V input
xinput_threshold drain_threshold select tail tail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2 sets the offset, small gate for low kickback

* diode loads with cross-coupled feedback
xload_ramp drain_ramp drain_ramp vss vss sg13_lv_nmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2.4 um2 for the delay spread, narrow and long for vgs clear of the leakage floor
xload_threshold drain_threshold drain_threshold vss vss sg13_lv_nmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xload_ramp
xcross_ramp drain_ramp drain_threshold vss vss sg13_lv_nmos w=0.6u l=8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half the load, gain without a latch at 3 sigma
xcross_threshold drain_threshold drain_ramp vss vss sg13_lv_nmos w=0.6u l=8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half the load, gain without a latch at 3 sigma

* push-pull stage
xpull_down stage drain_ramp vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.6 um2 for the delay spread, still a small gate on the first-stage node
xfold mirror drain_threshold vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xpull_down
xmirror mirror mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 um2 for the delay spread, the mirror pole stays well above the loop
xpull_up stage mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xmirror

* output inverters
xstarve_n inverted stage vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate on stage
xlimit limited ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4x bias, caps the crowbar current
xstarve_p inverted stage limited vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate on stage
xdrive_n out inverted vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives 20 fF and the switches
xdrive_p out inverted vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 20 fF and the switches

* threshold select
xselect_hi_n vth_hi inverted select vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection
xselect_hi_p vth_hi out select vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection
xselect_lo_n vth_lo out select vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection
xselect_lo_p vth_lo inverted select vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection

.ends comparator
