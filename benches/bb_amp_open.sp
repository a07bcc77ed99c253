* bb_amp_open: open-loop DC gain of the baseband amplifier with its feedback in place, and its output offset
.param vicm_frac=0.3

VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias

* SOURCE
* The mixer's baseband node seen from each input: 600 ohm to a quiet common mode at 0.3 VDD,
* driven differentially by half a volt each side in the AC analysis.
Vthevenin thevenin 0 {vicm_frac*vdd}
Vdrive_p source_p thevenin dc 0 ac 0.5
Vdrive_n source_n thevenin dc 0 ac -0.5
Rzs_p source_p inp 600
Rzs_n source_n inn 600

* DUT
* The calibration DAC at code 32 feeds the trim nodes, as in the chain.
xamp vdd 0 inp inn outp outn vcm ib_i trimp trimn bb_amp
xdac vdd 0 0 0 0 0 0 vdd trimp trimn ib_dac_i cal_dac
Cload_p outp 0 1p
Cload_n outn 0 1p

.control
set num_threads=1
op
let offset_mv = 1000 * (v(outp) - v(outn))
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print offset_mv cm_error_mv

ac lin 1 1k 1k
let vout = v(outp) - v(outn)
let vsum = v(xamp.sump) - v(xamp.sumn)
let open_loop_gain_db = db(mag(vout / vsum))
let closed_loop_gain_db = db(mag(vout))
print open_loop_gain_db closed_loop_gain_db
.endc
.end
