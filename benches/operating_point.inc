* start newton at the resting equilibrium, code 16, READY and DONE high, every latch in its state
* values are the middle of the five corners, written against VDD where a node follows it
* leave the tails free, since nodesets a tenth of a volt off there sent newton to NaN at ss_cold
* ss_cold takes 450 to 1300 iterations as the start moves by a few tens of mV, hence the larger itl1
.options itl1=4000 itl2=500

* board
.nodeset v(iref)={vdd-1.01} v(refdiode)=0.90 v(vin)={vdd/2} v(ref)={vdd/2} v(out)={vdd/2} v(ready)={vddd}

* loop
.nodeset v(xdut.sum)={vdd/2} v(xdut.va)={vdd/2}

* block links
.nodeset v(xdut.biascmp)=0 v(xdut.biasin)={vdd-0.93} v(xdut.readya)={vdd}
.nodeset v(xdut.tn0)=0 v(xdut.tn1)=0 v(xdut.tn2)=0 v(xdut.tn3)=0
.nodeset v(xdut.tn4)={vdd} v(xdut.tp0)={vdd} v(xdut.tp1)={vdd} v(xdut.tp2)={vdd} v(xdut.tp3)={vdd} v(xdut.tp4)=0

* input stage
.nodeset v(xdut.xinput.comp)=0.87 v(xdut.xinput.first)=0.87 v(xdut.xinput.mirror)=0.90

* output stage
.nodeset v(xdut.xoutput.nbias)=2.22 v(xdut.xoutput.nbiasmid)=1.12 v(xdut.xoutput.nbit0)=0 v(xdut.xoutput.nbit1)=0
.nodeset v(xdut.xoutput.nbit2)=0 v(xdut.xoutput.nbit3)=0 v(xdut.xoutput.nbit4)=0.72 v(xdut.xoutput.ncascode)={vdd-1.15}
.nodeset v(xdut.xoutput.ncascode6)=1.07 v(xdut.xoutput.ncascode9)=1.09 v(xdut.xoutput.ncomp)=0.73 v(xdut.xoutput.nfixed)=0.72
.nodeset v(xdut.xoutput.ngate)=0.73 v(xdut.xoutput.nload1)=0.83 v(xdut.xoutput.nload2)=0.83 v(xdut.xoutput.nm7)={vdd-0.37}
.nodeset v(xdut.xoutput.nm8)={vdd-0.37} v(xdut.xoutput.nmid)=0.73 v(xdut.xoutput.nmirror)={vdd-1.20}
.nodeset v(xdut.xoutput.nmirrorcas)={vdd-1.41} v(xdut.xoutput.nstack)=2.02 v(xdut.xoutput.pbias)={vdd-2.35}
.nodeset v(xdut.xoutput.pbiasmid)={vdd-1.00} v(xdut.xoutput.pcascode)=1.48 v(xdut.xoutput.pcascode6)={vdd-1.00}
.nodeset v(xdut.xoutput.pcascode9)={vdd-1.11} v(xdut.xoutput.pcomp)={vdd-0.79} v(xdut.xoutput.pgate)={vdd-0.79}
.nodeset v(xdut.xoutput.pload1)={vdd-1.00} v(xdut.xoutput.pload2)={vdd-1.00} v(xdut.xoutput.pm7)=0.32
.nodeset v(xdut.xoutput.pm8)=0.33 v(xdut.xoutput.pmid)={vdd-0.80} v(xdut.xoutput.pmirror)=0.79 v(xdut.xoutput.pstack)={vdd-1.90}
.nodeset v(xdut.xoutput.readyb)=0

* bias and ready detector
.nodeset v(xdut.xbias.cascode)={vdd-1.74} v(xdut.xbias.caslow)={vdd-0.67} v(xdut.xbias.comparesource)={vdd}
.nodeset v(xdut.xbias.divide1)={vdd-0.31} v(xdut.xbias.divide2)={vdd-0.62} v(xdut.xbias.divide3)={vdd/2+0.72}
.nodeset v(xdut.xbias.divide4)={vdd/2+0.41} v(xdut.xbias.divide5)={vdd/2+0.10} v(xdut.xbias.divide7)={vdd/2-0.57}
.nodeset v(xdut.xbias.divide8)=0.72 v(xdut.xbias.divide9)=0.36 v(xdut.xbias.ngate)=0.77 v(xdut.xbias.norseries)={vdd}
.nodeset v(xdut.xbias.readyb)=0 v(xdut.xbias.readynor)={vdd} v(xdut.xbias.refhyst)=0.02 v(xdut.xbias.reflow)=0.02
.nodeset v(xdut.xbias.refsource)={vdd-0.67} v(xdut.xbias.supplyhyst)={vdd/2-0.17} v(xdut.xbias.supplylow)=0.11
.nodeset v(xdut.xbias.supplytap)={vdd/2-0.21} v(xdut.xbias.detectb)=0 v(xdut.xbias.delay)={vdd}
.nodeset v(xdut.xbias.delaysource)={vdd} v(xdut.xbias.readysource)={vdd}

* awake, with the line gate open and the first stage free
.nodeset v(xdut.xbias.refgate)={vdd-1.0} v(xdut.xbias.norsleep)={vdd} v(xdut.xbias.dividefoot)=0
.nodeset v(xdut.xbias.holddelay)={vdd} v(xdut.hold)=0 v(xdut.holdb)={vdd}
.nodeset v(xdut.sleep)=0 v(xdut.awake)={vdd}

* level shifters
.nodeset v(xdut.xshift.xdownready.inb)=0 v(xdut.xshift.xdownready.inlogic)=0 v(xdut.xshift.xdownready.pullup)={vddd}
.nodeset v(xdut.xshift.xup0.dn)={vddd} v(xdut.xshift.xup0.na)={vdd} v(xdut.xshift.xup0.nb)=0
.nodeset v(xdut.xshift.xup1.dn)={vddd} v(xdut.xshift.xup1.na)={vdd} v(xdut.xshift.xup1.nb)=0
.nodeset v(xdut.xshift.xup2.dn)={vddd} v(xdut.xshift.xup2.na)={vdd} v(xdut.xshift.xup2.nb)=0
.nodeset v(xdut.xshift.xup3.dn)={vddd} v(xdut.xshift.xup3.na)={vdd} v(xdut.xshift.xup3.nb)=0
.nodeset v(xdut.xshift.xup4.dn)=0 v(xdut.xshift.xup4.na)=0 v(xdut.xshift.xup4.nb)={vdd}
.nodeset v(xdut.xshift.xuppd.dn)={vddd} v(xdut.xshift.xuppd.na)={vdd} v(xdut.xshift.xuppd.nb)=0

* sense path, at rest, or searching with DONE low where a deck sets searching=1
.param searching=0 resting={1-searching}
.nodeset v(cmp)={searching*vddd} v(xdut.cmpa)={searching*vdd} v(xdut.senseon)={searching*vdd}
.nodeset v(xdut.sense)={vdd-searching*0.25} v(xdut.sensedevice)={searching*(vdd-1.05)}
.nodeset v(xdut.xcomparator.diode)={vdd-searching*1.05} v(xdut.xcomparator.tail)={vdd/2+0.27+searching*(vdd/2-0.27)}
.nodeset v(xdut.xcomparator.first)={0.41+searching*(vdd-0.41)} v(xdut.xcomparator.mirror)={0.21+searching*0.1} v(xdut.xcomparator.run)=0
.nodeset v(xdut.xcomparator.runsense)={resting*(vdd-0.66)} v(xdut.xcomparator.second)={resting*vdd}
.nodeset v(xdut.xshift.donehigh)={resting*vdd} v(xdut.xshift.xdowncmp.inb)={resting*vdd}
.nodeset v(xdut.xshift.xupdone.dn)={searching*vddd} v(xdut.xshift.xupdone.na)={searching*vdd} v(xdut.xshift.xupdone.nb)={resting*vdd}
