* ==========================================================================
*  felpre_core.spice    OTA, CMFB and bias diodes
* ==========================================================================

* senp and senn are the CMFB's sense inputs. The top level joins them to outp
* and outn, and the loop bench breaks both loops there.

.subckt felpre_core vdd vss inp inn outp outn senp senn vcm ibp ibpc ibn ibnc

* --------------------------------------------------------------------------
*  Amplifier
* --------------------------------------------------------------------------

xota     vdd vss inp inn outp outn foldp foldn ibp ibpc ibn ibnc felpre_ota
xcmfb    vdd vss senp senn vcm foldp foldn ibp felpre_cmfb

* --------------------------------------------------------------------------
*  PMOS bias diodes, 40 uA on ibp
* --------------------------------------------------------------------------

* diode units
* Keep the diodes at the sources' length and current density. A longer diode
* at the same W/L shifts the mirror ratio and the output common mode by tens
* of mV.
* one unit of the PMOS sources each, four for matching area at 40 uA
xbp1     pbm    ibp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=30    l=3    nf=1
+ ad=8.7     as=8.7     pd=61.16   ps=61.16
xbp2     pbm    ibp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=30    l=3    nf=1
+ ad=8.7     as=8.7     pd=61.16   ps=61.16
xbp3     pbm    ibp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=30    l=3    nf=1
+ ad=8.7     as=8.7     pd=61.16   ps=61.16
xbp4     pbm    ibp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=30    l=3    nf=1
+ ad=8.7     as=8.7     pd=61.16   ps=61.16

* cascodes, one tenth of xpcasp each, hold the diodes at the sources' Vsd
xbpk1    ibp    ibpc   pbm    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=1    nf=2
+ ad=5.8     as=11.6    pd=41.16   ps=82.32
xbpk2    ibp    ibpc   pbm    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=1    nf=2
+ ad=5.8     as=11.6    pd=41.16   ps=82.32
xbpk3    ibp    ibpc   pbm    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=1    nf=2
+ ad=5.8     as=11.6    pd=41.16   ps=82.32
xbpk4    ibp    ibpc   pbm    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=1    nf=2
+ ad=5.8     as=11.6    pd=41.16   ps=82.32

* ibpc leg, 10 uA
* xbpr and xbpc carry ibpc rather than ibp, so they keep their size when the
* diodes are multiplied.
* twice one unit of xsrcp, triode, sets the sources' Vsd
xbpr     pcr    ibp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=3    nf=2
+ ad=8.7     as=17.4    pd=61.16   ps=122.32
* Nine times the cascode density. At ff_hot and 1.62 V with the outputs at
* 0.25 and 1.15 V, the sources keep 23 mV and the cascodes 16 mV above
* Vdsat; at 13 times the cascodes were 37 mV into triode.
xbpc     ibpc   ibpc   pcr    vdd  sky130_fd_pr__pfet_01v8_lvt w=4.5   l=1    nf=1
+ ad=1.305   as=1.305   pd=9.58    ps=9.58

* --------------------------------------------------------------------------
*  NMOS bias diodes, 40 uA on ibn
* --------------------------------------------------------------------------

* diode units
* Keep the diodes at the sinks' length and current density, for the same
* reason as on the PMOS side.
* one unit of the sinks each, four for matching area at 40 uA
xbn1     nbm    ibn    vss    vss  sky130_fd_pr__nfet_01v8    w=24    l=4    nf=1
+ ad=6.96    as=6.96    pd=49.16   ps=49.16
xbn2     nbm    ibn    vss    vss  sky130_fd_pr__nfet_01v8    w=24    l=4    nf=1
+ ad=6.96    as=6.96    pd=49.16   ps=49.16
xbn3     nbm    ibn    vss    vss  sky130_fd_pr__nfet_01v8    w=24    l=4    nf=1
+ ad=6.96    as=6.96    pd=49.16   ps=49.16
xbn4     nbm    ibn    vss    vss  sky130_fd_pr__nfet_01v8    w=24    l=4    nf=1
+ ad=6.96    as=6.96    pd=49.16   ps=49.16

* cascodes, one tenth of xncasp each, hold the diodes at the sinks' Vds
xbnk1    ibn    ibnc   nbm    vss  sky130_fd_pr__nfet_01v8    w=36    l=0.5  nf=2
+ ad=5.22    as=10.44   pd=37.16   ps=74.32
xbnk2    ibn    ibnc   nbm    vss  sky130_fd_pr__nfet_01v8    w=36    l=0.5  nf=2
+ ad=5.22    as=10.44   pd=37.16   ps=74.32
xbnk3    ibn    ibnc   nbm    vss  sky130_fd_pr__nfet_01v8    w=36    l=0.5  nf=2
+ ad=5.22    as=10.44   pd=37.16   ps=74.32
xbnk4    ibn    ibnc   nbm    vss  sky130_fd_pr__nfet_01v8    w=36    l=0.5  nf=2
+ ad=5.22    as=10.44   pd=37.16   ps=74.32

* ibnc leg, 10 uA
* two units of xsinkp, triode, sets the sinks' Vds
xbnr     ncr    ibn    vss    vss  sky130_fd_pr__nfet_01v8    w=48    l=4    nf=2
+ ad=6.96    as=13.92   pd=49.16   ps=98.32
* Ten and a half times the cascode density. At ff_hot and 1.62 V with the
* outputs at 0.25 and 1.15 V, the sinks keep 3 mV and the cascodes 4 mV
* above Vdsat, which is all that the low-side stack has there; at nine times
* the sinks were 10 mV short.
xbnc     ibnc   ibnc   ncr    vss  sky130_fd_pr__nfet_01v8    w=3.4   l=0.5  nf=1
+ ad=0.986   as=0.986   pd=7.38    ps=7.38

.ends felpre_core
