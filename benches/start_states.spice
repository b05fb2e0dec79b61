* burin Schmitt-trigger states at the start of a whole-circuit run

* The internal node of each Schmitt trigger is the only bistable node left in the analog matrix. These are its
* states in the starting conduction of benches/peh_env.spice (VP high, the active diode on, RST_N low, the PD
* off). At tt with VOC,FBR 1.2 V gmin stepping failed without them on nodes that idle on leakage alone, and
* ngspice fell back to a transient operating point. The sample decks converge without them at every corner,
* and with them the operating point at ss_cold with VOC,FBR 1.4 V fell back, so only the 1.2 V decks include
* this file.
.nodeset v(xtop.xcpad.xcore.xzs.yb)=0 v(xtop.xnvc.xsvp.yb)={vdd} v(xtop.xnvc.xsvn.yb)=0
+ v(xtop.xfpg.xsdone.yb)=0 v(xtop.xfpg.xswend.yb)=0 v(xtop.xfpg.xspor.yb)=0 v(xtop.xhyst.xst.yb)=0
