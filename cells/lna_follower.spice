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
* remove the body effect (about 0.5 dB). The well junction to the isolation
* box is kept as an isolbox on the output.

*==============================================================================
* Positive side
*==============================================================================

* coupling and re-bias
xccp   gate_ac_p  inp        cap_cmim    w=24u   l=24u   ; 0.86 pF, 1 dB of divider loss
xcbp   inp        vss        cparasitic  c=86f           ; bottom plate, estimated wire load
xrbp   vdd        gate_ac_p  vss  rhigh  w=0.5u  l=17u   ; 55 kohm, 53 ns with the cap
xrsp   gate_ac_p  gate_p     vss  rppd   w=2u    l=0.5u  ; 100 ohm keeps the input resistance positive

* follower and sink
xm1    vdd   gate_p  outp  outp  sg13_lv_nmos  w=100u  l=0.13u  ng=50   ; 49 uA/um, narrow to hold the output below 0.65 V at ff_cold
xm3    outp  vsfn    vss   vss   sg13_lv_nmos  w=840u  l=0.13u  ng=168  ; 168 copies of the vsfn diode, 4.3 mA
xisop  outp  vdd    vss   isolbox       w=16u   l=12u            ; isolation well, estimated 16 x 12 um

*==============================================================================
* Negative side
*==============================================================================

* coupling and re-bias
xccn   gate_ac_n  inn        cap_cmim    w=24u   l=24u   ; 0.86 pF, 1 dB of divider loss
xcbn   inn        vss        cparasitic  c=86f           ; bottom plate, estimated wire load
xrbn   vdd        gate_ac_n  vss  rhigh  w=0.5u  l=17u   ; 55 kohm, 53 ns with the cap
xrsn   gate_ac_n  gate_n     vss  rppd   w=2u    l=0.5u  ; 100 ohm keeps the input resistance positive

* follower and sink
xm2    vdd   gate_n  outn  outn  sg13_lv_nmos  w=100u  l=0.13u  ng=50   ; 49 uA/um, narrow to hold the output below 0.65 V at ff_cold
xm4    outn  vsfn    vss   vss   sg13_lv_nmos  w=840u  l=0.13u  ng=168  ; 168 copies of the vsfn diode, 4.3 mA
xison  outn  vdd    vss   isolbox       w=16u   l=12u            ; isolation well, estimated 16 x 12 um

.ends lna_follower
