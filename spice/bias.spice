.subckt bias vdd vss irefc ih icmp_i icmp_r

* reference stack
xmpref yref irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same device as the steering pmos mirror
xmcpref irefc irefc yref vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* same device as the steering pmos cascode

* trip-point current, four copies of i_r
* 128 nA keeps r_h at 1.17 Mohm, so the decoupled thresholds settle in microseconds
xmph1 yh1 irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpref, i_h sets the window
xmcph1 ih irefc yh1 vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpref
xmph2 yh2 irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpref, i_h sets the window
xmcph2 ih irefc yh2 vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpref
xmph3 yh3 irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpref, i_h sets the window
xmcph3 ih irefc yh3 vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpref
xmph4 yh4 irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpref, i_h sets the window
xmcph4 ih irefc yh4 vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpref

* feed of the widlar diode, one copy of i_r
xmpfeed yfeed irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpref
xmcpfeed gw irefc yfeed vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpref

* comparator sinks, one widlar source for each comparator
* the source node holds the difference of two gate-source voltages across rhigh, so i_cmp follows 1 / r
* and the comparator delay follows r c like the period. the feed copy of i_r keeps it out of any
* zero-current state
* the diode is short on purpose. its threshold moves further with process and temperature than that of
* the long sources, so i_cmp rises at ss and in the cold, where the comparator is slower at a given
* current, and falls at ff. with a 4 um diode the residual reached +0.39 lsb at ss with bcs passives
xmwd gw gw vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, at i_r in weak inversion
xmwi icmp_i gw swi vss sg13_lv_nmos w=32u l=4u ng=16 as=10.88p ad=10.88p ps=65.36u pd=65.36u $ 16 long fingers, twice the w/l of the diode
xmwr icmp_r gw swr vss sg13_lv_nmos w=32u l=4u ng=16 as=10.88p ad=10.88p ps=65.36u pd=65.36u $ matched to xmwi

* widlar resistors, 10 x 88 um of 0.5 um rhigh each for 32 nA at typical
xri1 swi ri1 vss rhigh w=0.5u l=88u
xri2 ri1 ri2 vss rhigh w=0.5u l=88u
xri3 ri2 ri3 vss rhigh w=0.5u l=88u
xri4 ri3 ri4 vss rhigh w=0.5u l=88u
xri5 ri4 ri5 vss rhigh w=0.5u l=88u
xri6 ri5 ri6 vss rhigh w=0.5u l=88u
xri7 ri6 ri7 vss rhigh w=0.5u l=88u
xri8 ri7 ri8 vss rhigh w=0.5u l=88u
xri9 ri8 ri9 vss rhigh w=0.5u l=88u
xri10 ri9 vss vss rhigh w=0.5u l=88u

xrr1 swr rr1 vss rhigh w=0.5u l=88u
xrr2 rr1 rr2 vss rhigh w=0.5u l=88u
xrr3 rr2 rr3 vss rhigh w=0.5u l=88u
xrr4 rr3 rr4 vss rhigh w=0.5u l=88u
xrr5 rr4 rr5 vss rhigh w=0.5u l=88u
xrr6 rr5 rr6 vss rhigh w=0.5u l=88u
xrr7 rr6 rr7 vss rhigh w=0.5u l=88u
xrr8 rr7 rr8 vss rhigh w=0.5u l=88u
xrr9 rr8 rr9 vss rhigh w=0.5u l=88u
xrr10 rr9 vss vss rhigh w=0.5u l=88u

* wire loads
xcw_yref yref vss cparasitic c=2f
xcw_yh1 yh1 vss cparasitic c=2f
xcw_yh2 yh2 vss cparasitic c=2f
xcw_yh3 yh3 vss cparasitic c=2f
xcw_yh4 yh4 vss cparasitic c=2f
xcw_yfeed yfeed vss cparasitic c=2f
xcw_gw gw vss cparasitic c=5f
xcw_swi swi vss cparasitic c=3f
xcw_swr swr vss cparasitic c=3f

.ends bias
