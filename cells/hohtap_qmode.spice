* q-mode input: a current-starved schmitt stage on the pin, then the full-swing qhigh and qlow lines
.subckt hohtap_qmode qmode vtau qhigh qlow vdd vss

* every nfet source and sink mirrors vtau, so each static path carries a fraction of a nanoampere;
* the pfet_01v8 model carries less current at a fixed vsg as it widens (w 4.2 less than w 0.42), so
* every pfet that mirrors is 0.42 wide and ratios are set by length and count

* mirror
xreference mirror vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the one static branch, about 0.12 na on vtau1
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit

* schmitt stage
* the pull-down leg starts from two gate-source drops (xinn over xdrop), so it carries under 1 na at
* 0.3 vdd and at ff_hot; the pull-up leg is four long pfets in series, so it falls below the sink
* near 0.6 vdd at ff_hot; the sources are set so that a pin at 0.3 or 0.7 vdd draws no more than the
* weaker leg's current, and either trip lies in 0.44 to 0.6 vdd at every corner
xsink sinkn vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 0.7 na, the stage's crossing current
xdrop drop drop sinkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts the pull-down trip by one vgs
xinn sense qmode drop vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdrop, so the two drops match
xsource_1 sourcep mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three give about twice xsink, so the pull-up trip is set by the input pfets
xsource_2 sourcep mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsource_3 sourcep mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinp_1 stack1 qmode sourcep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series weaken the pull-up leg
xinp_2 stack2 qmode stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinp_3 stack3 qmode stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinp_4 sense qmode stack3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper
* qhigh feeds a third of the sink's current back to sense, which sets the hysteresis and takes sense
* the last drop to vss once the pull-down leg has won
xkeepsink keepn vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about a third of xsink
xkeepn sense qhigh keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xkeepsource keepp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about two mirror units, as xkeepsink
xkeepp sense qhigh keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* qhigh driver
* l 16 and not 20: at w 0.42 and l 20 the nfet_01v8 model fails the operating point at ss and 0 c
xhighsink highn vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.2 na into the line's 85 ff, a quarter-millisecond edge
xhighn qhigh sense highn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so sense at xdrop's level reads low
xhighsource highp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsource_1
xhighp qhigh sense highp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xinp_1

* qlow driver
xlowsink lown vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhighsink
xlown qlow qhigh lown vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, qhigh swings rail to rail
xlowsource lowp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsource_1
xlowp qlow qhigh lowp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* pull-down
* an open pin sits a few tens of millivolts over vss and selects q 2.8; a host that holds the pin
* high feeds this one sink
xpulldown qmode vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.12 na, several times what 100 gohm leaks from vdd
.ends hohtap_qmode
