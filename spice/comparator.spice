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
xpull_down stage drain_ramp vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the load current, stage slews rail to rail and its slew set most of the delay
xfold mirror drain_threshold vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as xpull_down
xmirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the doubled fold current, the mirror pole stays well above the loop
xpull_up stage mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of xmirror

* decision
xstarve_n inverted stage vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate on stage
xlimit limited ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4x bias, caps the crowbar current
xstarve_p inverted stage limited vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small gate on stage
* schmitt trigger, because the steering switch and the select kick inverted back by tens of millivolts
* while the select changes over, and a plain inverter here gave three edges in 40 ns at a 1 nA ramp
xdecision_n1 decision_low inverted vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long gate, inverted is slow and this limits the crowbar current
xdecision_n2 decision inverted decision_low vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as xdecision_n1
xdecision_nf vdd decision decision_low vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to the stack
xdecision_p1 decision_high inverted vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the nmos for a mid-rail trip point
xdecision_p2 decision inverted decision_high vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xdecision_p1
xdecision_pf vss decision decision_high vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the stack
xinverse_n inverse decision vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as xdecision_n1
xinverse_p inverse decision vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xdecision_p1

* break-before-make select drive
* each side is enabled through a nand that waits for the other side's last switch to open, so the
* thresholds are never joined. the output is the lower side's enable, so the steering reverses only
* once the select has committed to the new threshold and the first stage sees the full window
xnand_lo_p1 enable_lo_bar decision vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long gates keep the leakage and crowbar current small
xnand_lo_p2 enable_lo_bar hi_off vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xnand_lo_p1
xnand_lo_n1 enable_lo_bar decision nand_lo_stack vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the inverter nmos, two in series
xnand_lo_n2 nand_lo_stack hi_off vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xnand_lo_n1
xdrive_n out enable_lo_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives 20 fF, the steering switches and the select
xdrive_p out enable_lo_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 20 fF, the steering switches and the select
xoff_lo_n lo_off out vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one switch gate and one nand input
xoff_lo_p lo_off out vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one switch gate and one nand input
xnand_hi_p1 enable_hi_bar inverse vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xnand_lo_p1
xnand_hi_p2 enable_hi_bar lo_off vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xnand_lo_p1
xnand_hi_n1 enable_hi_bar inverse nand_hi_stack vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xnand_lo_n1
xnand_hi_n2 nand_hi_stack lo_off vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xnand_lo_n1
xenable_hi_n enable_hi enable_hi_bar vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one switch gate and one inverter
xenable_hi_p enable_hi enable_hi_bar vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one switch gate and one inverter
xoff_hi_n hi_off enable_hi vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one switch gate and one nand input
xoff_hi_p hi_off enable_hi vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one switch gate and one nand input

* threshold select
* each pair's pmos gate is the later of its two gates, so a pair opens nmos first and closes nmos first
xselect_hi_n vth_hi enable_hi select vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection
xselect_hi_p vth_hi hi_off select vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection
xselect_lo_n vth_lo out select vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection
xselect_lo_p vth_lo lo_off select vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size for low charge injection

.ends comparator
