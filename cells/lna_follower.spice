*******************************************************************************
* lna_follower.spice
* AC-coupled source followers driving the mixer port
*******************************************************************************

.subckt lna_follower inp inn outp outn vsfn vdd vss

* The follower gates are re-biased from vdd, not from the core level, because
* the core output plus the follower Vgs would lie above vdd. Each coupling cap
* has its bottom plate on the core side so that its parasitic loads the core
* instead of dividing the follower drive.
*
* Each follower sits in its own isolated p-well with its bulk on the source to
* remove the body effect (0.85 dB). The well junction to the isolation box is
* kept as an isolbox on the output.
*
* Part of each sink (the boost) is driven from the opposite output through a
* small coupling cap. It adds negative conductance to the differential
* output and cancels most of the port's 10 mS and the devices' gds. In common
* mode the same devices add positive conductance. The follower gm (39 mS at
* tt, 31 mS at ss_hot_rc) keeps the differential output conductance positive
* at every corner.
*
* With the boost on, the follower into its capacitive load shows a negative
* input resistance from 1 to 5 GHz. The re-bias resistor is kept near 1 kohm so
* that its conductance at the gate holds the input resistance positive.
*
* The sink and the boost run at twice the vsfn diode's old density, so they
* put half the drain, well and wiring capacitance on the output for the same
* current, and the sink's gm per mA is lower, which is what its noise follows.

* Every device is drawn in 4 um fingers with m. The wiring estimate goes per
* finger, so fingers half as many as at 2 um carry half of it.

*==============================================================================
* Positive side
*==============================================================================

* coupling and re-bias
xccp   gate_ac_p  inp        cap_cmim    w=25.8u l=25.8u ; 1.0 pF, 0.9 dB of divider loss on about 0.11 pF of gate
xcbp   inp        vss        cparasitic  c=100f          ; bottom plate, estimated wire load
xrbp   vdd        gate_ac_p  vss  rppd   w=0.5u  l=2u    ; 1.2 kohm, 0.85 ns with the cap
xrsp   gate_ac_p  gate_p     vss  rppd   w=13u   l=0.5u  ; 15 ohm stopper, in series with the gate, so its noise is the input's

* follower
xm1    vdd   gate_p  outp  outp  sg13_lv_nmos  w=4u    l=0.13u  m=28   as=0.76p ad=0.76p ps=4.38u pd=4.38u  ; 50 uA/um, output 0.35 V at ss_hot
xisop  outp  vdd    vss   isolbox       w=7.91u l=18u             ; isolation well, at the core wells' enclosures

* sink and boost
xm3    outp  vsfn      vss  vss  sg13_lv_nmos  w=4u    l=0.13u  m=22   as=0.76p ad=0.76p ps=4.38u pd=4.38u  ; 22 copies of the vsfn diode, 3.5 mA
xm5    outp  gate_x_p  vss  vss  sg13_lv_nmos  w=4u    l=0.13u  m=9    as=0.76p ad=0.76p ps=4.38u pd=4.38u  ; 9 copies, 1.4 mA, gate on the opposite output
xcxp   gate_x_p   outn       cap_cmim    w=16u   l=16u   ; 0.38 pF against about 45 fF of boost gate
xcxbp  outn       vss        cparasitic  c=38f           ; bottom plate on the output side, estimated
xrxp   vsfn       gate_x_p   vss  rhigh  w=0.5u  l=17u   ; 55 kohm DC feed, 21 ns with the cap

* wire loads, estimated per finger from the drawn core
xwgp   gate_p     vss        cparasitic  c=22f           ; 0.8 fF x 28 gate fingers, as on M1's gates
xwop   outp       vss        cparasitic  c=41f           ; 0.70 fF x 59 fingers of follower, sink and boost, as on M2's drains
xwxp   gate_x_p   vss        cparasitic  c=7f            ; 0.8 fF x 9 boost gate fingers

*==============================================================================
* Negative side
*==============================================================================

* coupling and re-bias
xccn   gate_ac_n  inn        cap_cmim    w=25.8u l=25.8u ; 1.0 pF, 0.9 dB of divider loss on about 0.11 pF of gate
xcbn   inn        vss        cparasitic  c=100f          ; bottom plate, estimated wire load
xrbn   vdd        gate_ac_n  vss  rppd   w=0.5u  l=2u    ; 1.2 kohm, 0.85 ns with the cap
xrsn   gate_ac_n  gate_n     vss  rppd   w=13u   l=0.5u  ; 15 ohm stopper, in series with the gate, so its noise is the input's

* follower
xm2    vdd   gate_n  outn  outn  sg13_lv_nmos  w=4u    l=0.13u  m=28   as=0.76p ad=0.76p ps=4.38u pd=4.38u  ; 50 uA/um, output 0.35 V at ss_hot
xison  outn  vdd    vss   isolbox       w=7.91u l=18u             ; isolation well, at the core wells' enclosures

* sink and boost
xm4    outn  vsfn      vss  vss  sg13_lv_nmos  w=4u    l=0.13u  m=22   as=0.76p ad=0.76p ps=4.38u pd=4.38u  ; 22 copies of the vsfn diode, 3.5 mA
xm6    outn  gate_x_n  vss  vss  sg13_lv_nmos  w=4u    l=0.13u  m=9    as=0.76p ad=0.76p ps=4.38u pd=4.38u  ; 9 copies, 1.4 mA, gate on the opposite output
xcxn   gate_x_n   outp       cap_cmim    w=16u   l=16u   ; 0.38 pF against about 45 fF of boost gate
xcxbn  outp       vss        cparasitic  c=38f           ; bottom plate on the output side, estimated
xrxn   vsfn       gate_x_n   vss  rhigh  w=0.5u  l=17u   ; 55 kohm DC feed, 21 ns with the cap

* wire loads, estimated per finger from the drawn core
xwgn   gate_n     vss        cparasitic  c=22f           ; 0.8 fF x 28 gate fingers, as on M1's gates
xwon   outn       vss        cparasitic  c=41f           ; 0.70 fF x 59 fingers of follower, sink and boost, as on M2's drains
xwxn   gate_x_n   vss        cparasitic  c=7f            ; 0.8 fF x 9 boost gate fingers

.ends lna_follower
