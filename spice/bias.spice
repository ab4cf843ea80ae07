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

* feed of the nmos stack
xmpfeed yfeed irefc vdd vdd sg13_lv_pmos w=3u l=45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmpref
xmcpfeed stack irefc yfeed vdd sg13_lv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmcpref

* nmos stack, a replica of the steering input stack under one more diode
xmc2nst stack stack gst vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same device as the steering upper cascode
xmnst xst gst vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same device as the steering nmos mirror
xmcnst gst gst xst vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same device as the steering nmos cascode

* comparator sinks
xmncmpi xcmpi gst vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xmnst
xmccmpi icmp_i gst xcmpi vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmcnst
xmncmpr xcmpr gst vss vss sg13_lv_nmos w=2u l=200u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xmnst
xmccmpr icmp_r gst xcmpr vss sg13_lv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matched to xmcnst

* wire loads
xcw_yref yref vss cparasitic c=2f
xcw_yh1 yh1 vss cparasitic c=2f
xcw_yh2 yh2 vss cparasitic c=2f
xcw_yh3 yh3 vss cparasitic c=2f
xcw_yh4 yh4 vss cparasitic c=2f
xcw_yfeed yfeed vss cparasitic c=2f
xcw_xst xst vss cparasitic c=3f
xcw_gst gst vss cparasitic c=5f
xcw_xcmpi xcmpi vss cparasitic c=3f
xcw_xcmpr xcmpr vss cparasitic c=3f

.ends bias
