* startup_loaded.sp  whole-circuit start-up from a supply ramp
* =============================================================================
* startup_loaded.sp  Loaded start-up testbench
* =============================================================================
* The bias starts with the core and followers it feeds, so the rhigh gate
* feeds, the vcas decoupling and the follower re-bias all charge in the run.
.include benches/fixture.spice
.include cells/lna_top.spice
.param ramp_us=1
.param ramp={ramp_us*1u} stop={ramp_us*1u+4u}

vsupply  supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xboard   supply vdd vss board_supply

* source and pins at rest, mid code
rsrcp    tee_p  0      50
rsrcn    tee_n  0      50
xteep    tee_p  rfin_p bias_tee
xteen    tee_n  rfin_n bias_tee
vtrim3   trim3_drive 0 dc 0 pwl(0 0 {ramp} {vdd})
rtrim3   trim3_drive trim3 1k
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0
vrange   range_lo 0 dc 0

xlna     rfin_p rfin_n out_p out_n range_lo trim3 trim2 trim1 trim0 vdd vss lna_top
xmixer   out_p  out_n  vss mixer_port

.tran 2n {stop}

.control
set num_threads=1
run
* core current from the drop across each load inductor's series loss
let idd = -i(vsupply)
let icore_p = v(vdd) - v(xlna.xload.xllp.mid)
let icore_n = v(vdd) - v(xlna.xload.xlln.mid)
let follower_cm = (v(out_p) + v(out_n))/2
wrdata startup_record.txt idd v(xlna.vbias) icore_p icore_n follower_cm
.endc
.end
