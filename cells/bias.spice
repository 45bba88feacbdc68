* bias generator
.subckt bias vdd vss ibias_pre ibias_fb ibias_sh

* constant-gm core
* 10 uA a branch with a 4:1 ratio, so the current goes as 1/(mu R^2) and follows the rppd
XM1 ngate ngate vss vss sg13_hv_nmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
XM2 pgate ngate nsrc vss sg13_hv_nmos w=40u l=2u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
* 39 squares, 10.1 kohm, sets 10 uA at typical
XR1 nsrc vss vss rppd w=2u l=78u b=0
* long pmos keeps the core's supply sensitivity low without a cascode that would need its own start-up
XM3 ngate pgate vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u
XM4 pgate pgate vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u

* cascode bias
* half-size copies of the mirror and cascode devices stacked at 5 uA, so every mirror sees the diode's own vsd
XM5 pcas ngate vss vss sg13_hv_nmos w=5u l=2u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM6 pmid pmid vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
XM7 pcas pcas pmid vdd sg13_hv_pmos w=10u l=1u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u

* preamp output
XM8 pre_src pgate vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u
XM9 ibias_pre pcas pre_src vdd sg13_hv_pmos w=20u l=1u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u

* fbbias output
XM10 fb_src pgate vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u
XM11 ibias_fb pcas fb_src vdd sg13_hv_pmos w=20u l=1u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u

* shaper output
XM12 sh_src pgate vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u
XM13 ibias_sh pcas sh_src vdd sg13_hv_pmos w=20u l=1u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u

* start-up
* weak pull-up, 60 um of 0.3 um channel on ngate, draws about 0.27 uA once the loop runs
XM14 kick ngate up1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM15 up1 ngate up2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM16 up2 ngate up3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM17 up3 ngate up4 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM18 up4 ngate up5 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM19 up5 ngate vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
* sinks about 2 uA when live, several times the pull-up at every corner, so kick sits near vss
XM20 kick ngate vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* start device pulls pgate into the nmos diode while kick is high
XM21 pgate kick ngate vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

.ends bias
