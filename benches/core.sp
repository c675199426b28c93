pq_core coarse comparator decision time after overload, on the drawn core with the converter's X load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tdn1=16u tdn2=32u tdn3=48u tup1=16u tup2=32u tup3=48u

VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* converter load on the X nodes
* Each coarse X node carries the reference bank's PMOS unit stacks for its RCk output and one
* cascode copy of the input mirror, with their masters and bias lines built as in the bank and the
* mirror. The devices are typed out because the core is the only cell of this bench, and they give
* X its real capacitance and headroom.

* reference, a bench source with real impedance
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p

* NMOS master, 16 uA
XNM1C iref iref nm1 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNM1B nm1 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNM2C iref iref nm2 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNM2B nm2 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNM3C iref iref nm3 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNM3B nm3 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNM4C iref iref nm4 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNM4B nm4 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS master feed, 32 uA
XNK1C pg iref nk1 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK1B nk1 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK2C pg iref nk2 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK2B nk2 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK3C pg iref nk3 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK3B nk3 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK4C pg iref nk4 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK4B nk4 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK5C pg iref nk5 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK5B nk5 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK6C pg iref nk6 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK6B nk6 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK7C pg iref nk7 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK7B nk7 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNK8C pg iref nk8 0 sg13_lv_nmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XNK8B nk8 iref 0 0 sg13_lv_nmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS master
XPM1B pm1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM1C pg pg pm1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM2B pm2 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM2C pg pg pm2 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM3B pm3 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM3C pg pg pm3 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM4B pm4 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM4C pg pg pm4 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM5B pm5 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM5C pg pg pm5 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM6B pm6 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM6C pg pg pm6 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM7B pm7 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM7C pg pg pm7 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPM8B pm8 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPM8C pg pg pm8 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* coarse references, 24, 40 and 56 uA
XPA11B pa11 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA11C x1 pg pa11 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA12B pa12 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA12C x1 pg pa12 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA13B pa13 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA13C x1 pg pa13 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA14B pa14 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA14C x1 pg pa14 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA15B pa15 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA15C x1 pg pa15 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA16B pa16 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA16C x1 pg pa16 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA21B pa21 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA21C x2 pg pa21 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA22B pa22 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA22C x2 pg pa22 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA23B pa23 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA23C x2 pg pa23 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA24B pa24 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA24C x2 pg pa24 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA25B pa25 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA25C x2 pg pa25 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA26B pa26 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA26C x2 pg pa26 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA27B pa27 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA27C x2 pg pa27 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA28B pa28 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA28C x2 pg pa28 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA29B pa29 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA29C x2 pg pa29 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA210B pa210 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA210C x2 pg pa210 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA31B pa31 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA31C x3 pg pa31 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA32B pa32 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA32C x3 pg pa32 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA33B pa33 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA33C x3 pg pa33 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA34B pa34 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA34C x3 pg pa34 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA35B pa35 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA35C x3 pg pa35 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA36B pa36 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA36C x3 pg pa36 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA37B pa37 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA37C x3 pg pa37 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA38B pa38 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA38C x3 pg pa38 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA39B pa39 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA39C x3 pg pa39 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA310B pa310 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA310C x3 pg pa310 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA311B pa311 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA311C x3 pg pa311 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA312B pa312 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA312C x3 pg pa312 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA313B pa313 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA313C x3 pg pa313 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPA314B pa314 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPA314C x3 pg pa314 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* comparator biases
XPC1_1B pc1_1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPC1_1C ib1 pg pc1_1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPC2_1B pc2_1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPC2_1C ib2 pg pc2_1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPC3_1B pc3_1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPC3_1C ib3 pg pc3_1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* mirror standing bias, 8 uA
XPIB1B pib1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPIB1C ibin pg pib1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPIB2B pib2 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPIB2C ibin pg pib2 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* input mirror cascode biases
XPVC1B pvc1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPVC1C vnc pg pvc1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPVC2B pvc2 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPVC2C vnc pg pvc2 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XDNC vnc vnc 0 0 sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPVX1B pvx1 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPVX1C vnx pg pvx1 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XPVX2B pvx2 pg vdd vdd sg13_lv_pmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPVX2C vnx pg pvx2 vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XDNX1 vnx vnx vxm 0 sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XDNX2 vxm vxm 0 0 sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input mirror diode side
XXD ibin vnx dd 0 sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XCD dd vnc sd 0 sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XBD sd ibin 0 0 sg13_lv_nmos w=8u l=3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input mirror coarse copies
XC1 x1 vnc s1 0 sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XB1 s1 ibin 0 0 sg13_lv_nmos w=8u l=3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XC2 x2 vnc s2 0 sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XB2 s2 ibin 0 0 sg13_lv_nmos w=8u l=3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XC3 x3 vnc s3 0 sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XB3 s3 ibin 0 0 sg13_lv_nmos w=8u l=3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias decoupling
XCAPNC 0 vnc 0 0 sg13_lv_nmos w=20u l=10u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCAPNX 0 vnx 0 0 sg13_lv_nmos w=20u l=10u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* wire estimates of the bank and the mirror
CWIREF iref 0 30f
CWPG pg 0 60f
CWVNC vnc 0 40f
CWVNX vnx 0 20f
CWM ibin 0 40f

* DAC at full code and trim 16, its reference and outputs held
IDREF idref 0 16u
VRES res 0 0.5
VT4 t4 0 {vdd}
VHI hi 0 {vdd}

XCORE vdd 0 x1 x2 x3 out1 out2 out3 ib1 ib2 ib3
+ hi 0 hi 0 t4 0 0 0 0 idref res dump pq_core

* output loads
XL1 load1 out1 vdd 0 sg13g2_buf_1
CL1 out1 0 10f
XL2 load2 out2 vdd 0 sg13g2_buf_1
CL2 out2 0 10f
XL3 load3 out3 vdd 0 sg13g2_buf_1
CL3 out3 0 10f

* sinks on the X nodes
* Each X node nets the reference minus the sink, so the sink is the input current that a case
* stands for. The first run (sweep=1) ramps 2.5 uA either side of the nominal threshold at 5 uA/us,
* down and then up. The second run holds 64 uA, 70 uA and 0 uA for 150 ns each and then steps in
* 1 ns to 2 uA past the trip point of the same direction. The comparators take turns in 700 ns
* windows, so the shared bias lines see one step at a time.
.param sweep=0
Iramp1 x1 0 pwl(0 {sweep*18.5u} 200n {sweep*18.5u} 1.2u {sweep*13.5u} 1.3u {sweep*13.5u} 2.3u {sweep*18.5u})
Icase1 x1 0 pwl(0 0 100n 0 {100n+1n} {(1-sweep)*64u} {100n+150n} {(1-sweep)*64u} {100n+151n} {(1-sweep)*(tdn1-2u)}
+ {100n+250n} {(1-sweep)*(tdn1-2u)} {100n+251n} {(1-sweep)*70u} {100n+400n} {(1-sweep)*70u} {100n+401n} {(1-sweep)*(tdn1-2u)} {100n+500n} {(1-sweep)*(tdn1-2u)}
+ {100n+501n} 0 {100n+650n} 0 {100n+651n} {(1-sweep)*(tup1+2u)} {100n+700n} {(1-sweep)*(tup1+2u)} {100n+701n} 0)
Iramp2 x2 0 pwl(0 {sweep*34.5u} 200n {sweep*34.5u} 1.2u {sweep*29.5u} 1.3u {sweep*29.5u} 2.3u {sweep*34.5u})
Icase2 x2 0 pwl(0 0 800n 0 {800n+1n} {(1-sweep)*64u} {800n+150n} {(1-sweep)*64u} {800n+151n} {(1-sweep)*(tdn2-2u)}
+ {800n+250n} {(1-sweep)*(tdn2-2u)} {800n+251n} {(1-sweep)*70u} {800n+400n} {(1-sweep)*70u} {800n+401n} {(1-sweep)*(tdn2-2u)} {800n+500n} {(1-sweep)*(tdn2-2u)}
+ {800n+501n} 0 {800n+650n} 0 {800n+651n} {(1-sweep)*(tup2+2u)} {800n+700n} {(1-sweep)*(tup2+2u)} {800n+701n} 0)
Iramp3 x3 0 pwl(0 {sweep*50.5u} 200n {sweep*50.5u} 1.2u {sweep*45.5u} 1.3u {sweep*45.5u} 2.3u {sweep*50.5u})
Icase3 x3 0 pwl(0 0 1500n 0 {1500n+1n} {(1-sweep)*64u} {1500n+150n} {(1-sweep)*64u} {1500n+151n} {(1-sweep)*(tdn3-2u)}
+ {1500n+250n} {(1-sweep)*(tdn3-2u)} {1500n+251n} {(1-sweep)*70u} {1500n+400n} {(1-sweep)*70u} {1500n+401n} {(1-sweep)*(tdn3-2u)} {1500n+500n} {(1-sweep)*(tdn3-2u)}
+ {1500n+501n} 0 {1500n+650n} 0 {1500n+651n} {(1-sweep)*(tup3+2u)} {1500n+700n} {(1-sweep)*(tup3+2u)} {1500n+701n} 0)

.control
set num_threads=1
save v(out1) v(out2) v(out3) v(vdd)

* trip points from the slow ramps
alterparam sweep=1
reset
tran 0.5n 2.4u 0 2n
meas tran supply find v(vdd) at=10n
let vh = supply/2
meas tran t_dn1 when v(out1)=vh rise=1 from=200n to=1.2u
meas tran t_dn2 when v(out2)=vh rise=1 from=200n to=1.2u
meas tran t_dn3 when v(out3)=vh rise=1 from=200n to=1.2u
meas tran t_up1 when v(out1)=vh fall=1 from=1.3u to=2.3u
meas tran t_up2 when v(out2)=vh fall=1 from=1.3u to=2.3u
meas tran t_up3 when v(out3)=vh fall=1 from=1.3u to=2.3u
let trip_dn1 = 18.5u - 5*(t_dn1 - 200n)
let trip_dn2 = 34.5u - 5*(t_dn2 - 200n)
let trip_dn3 = 50.5u - 5*(t_dn3 - 200n)
let trip_up1 = 13.5u + 5*(t_up1 - 1.3u)
let trip_up2 = 29.5u + 5*(t_up2 - 1.3u)
let trip_up3 = 45.5u + 5*(t_up3 - 1.3u)
let trip_dn1_ua = trip_dn1*1e6
let trip_dn2_ua = trip_dn2*1e6
let trip_dn3_ua = trip_dn3*1e6
let trip_up1_ua = trip_up1*1e6
let trip_up2_ua = trip_up2*1e6
let trip_up3_ua = trip_up3*1e6
echo "trip_down_c1_ua = $&trip_dn1_ua"
echo "trip_down_c2_ua = $&trip_dn2_ua"
echo "trip_down_c3_ua = $&trip_dn3_ua"
echo "trip_up_c1_ua = $&trip_up1_ua"
echo "trip_up_c2_ua = $&trip_up2_ua"
echo "trip_up_c3_ua = $&trip_up3_ua"
set sweep_plot = $curplot

* the cases, 2 uA past each trip point
alterparam sweep=0
alterparam tdn1=$&trip_dn1
alterparam tdn2=$&trip_dn2
alterparam tdn3=$&trip_dn3
alterparam tup1=$&trip_up1
alterparam tup2=$&trip_up2
alterparam tup3=$&trip_up3
reset
tran 0.05n 2.2u 0 0.1n
let vh = {$sweep_plot}.vh

* from the middle of each step to OUT at VDD/2
meas tran a1 when v(out1)=vh rise=1 from=250n to=350n
meas tran b1 when v(out1)=vh rise=1 from=500n to=600n
meas tran c1 when v(out1)=vh fall=1 from=750n to=800n
meas tran a2 when v(out2)=vh rise=1 from=950n to=1050n
meas tran b2 when v(out2)=vh rise=1 from=1200n to=1300n
meas tran c2 when v(out2)=vh fall=1 from=1450n to=1500n
meas tran a3 when v(out3)=vh rise=1 from=1650n to=1750n
meas tran b3 when v(out3)=vh rise=1 from=1900n to=2000n
meas tran c3 when v(out3)=vh fall=1 from=2150n to=2200n
let from64_c1_ns = (a1 - 250.5n)*1e9
let from70_c1_ns = (b1 - 500.5n)*1e9
let from0_c1_ns = (c1 - 750.5n)*1e9
let from64_c2_ns = (a2 - 950.5n)*1e9
let from70_c2_ns = (b2 - 1200.5n)*1e9
let from0_c2_ns = (c2 - 1450.5n)*1e9
let from64_c3_ns = (a3 - 1650.5n)*1e9
let from70_c3_ns = (b3 - 1900.5n)*1e9
let from0_c3_ns = (c3 - 2150.5n)*1e9
let worst1 = max(max(from64_c1_ns, from70_c1_ns), from0_c1_ns)
let worst2 = max(max(from64_c2_ns, from70_c2_ns), from0_c2_ns)
let worst3 = max(max(from64_c3_ns, from70_c3_ns), from0_c3_ns)
let decide_ns = max(max(worst1, worst2), worst3)
echo "from64_c1_ns = $&from64_c1_ns"
echo "from70_c1_ns = $&from70_c1_ns"
echo "from0_c1_ns = $&from0_c1_ns"
echo "from64_c2_ns = $&from64_c2_ns"
echo "from70_c2_ns = $&from70_c2_ns"
echo "from0_c2_ns = $&from0_c2_ns"
echo "from64_c3_ns = $&from64_c3_ns"
echo "from70_c3_ns = $&from70_c3_ns"
echo "from0_c3_ns = $&from0_c3_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
