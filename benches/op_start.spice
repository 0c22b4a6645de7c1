* =============================================================================
* op_start.spice  Newton start of the whole LNA's operating point
* =============================================================================
* Included by the benches of the whole LNA (ac, sparam, tone and tran) after
* the LNA instance xlna.

* Every node has 1 Tohm to ground (rshunt), a conductance on the matrix
* diagonal that carries no noise and 1 pA at 1 V. Without it the gain
* bench's op failed at every gmin at one code of one mismatch sample at
* tt, on the netlist probed for the admittance tables.
.options rshunt=1e12

* Newton start for op
* From zero, op stopped on the dead bias state or failed at some codes once
* any DC path was added to the bias, so each op starts near the running
* state (typical levels). The nodesets are released after the first
* iterations, and every op is still compared with the ramped state.
* The follower gates start at the supply, where their re-bias resistors
* hold them; without them op failed at 85 C and 1.08 V with the slow process
* and the 415 ohm Rf.
.nodeset v(xlna.vbias)=0.64 v(xlna.vcas)=0.83 v(xlna.vsfn)=0.65
+ v(xlna.xbias.pgate)=0.65 v(xlna.xbias.ngate)=0.69
+ v(xlna.core_p)=0.8 v(xlna.core_n)=0.8 v(xlna.xcore.drainp)=0.23 v(xlna.xcore.drainn)=0.23
+ v(xlna.xcore.gatep)=0.64 v(xlna.xcore.gaten)=0.64 v(out_p)=0.5 v(out_n)=0.5
+ v(rfin_p)=0 v(rfin_n)=0 v(xlna.xfollow.gate_p)=1.1 v(xlna.xfollow.gate_n)=1.1
