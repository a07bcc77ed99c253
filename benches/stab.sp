* stab: loop gains of the bb_amp differential and common-mode loops in reception, and of the LNA shunt loop
.include build/netlist/bb_amp_loop.spice
.include build/netlist/lna_loop.spice
.param inject=1 sense=-1

VDD vdd 0 {vdd}
xbias vdd 0 0 0 ib_lna ib_i ib_q ib_dac_i ib_dac_q vcm vdd bias

* BASEBAND AMPLIFIER
* Source as in reception: Zs from each input, Cbb across the pair and the per-node
* capacitors to ground, returned to a quiet common mode that draws nothing from
* the bias block's ladder. Tian injection where Rf, Cf and the CM sense meet the outputs.
Vthevenin thevenin 0 {0.3*vdd}
Rzs_p thevenin bbp 600
Rzs_n thevenin bbn 600
Cbb bbp bbn 80p
Cbp bbp 0 20p
Cbn bbn 0 20p
xamp vdd 0 bbp bbn outp outn vcm ib_i trimp trimn outp_fb outn_fb bb_amp_loop
xdac vdd 0 0 0 0 0 0 vdd trimp trimn ib_dac_i cal_dac
Cload_p outp 0 1.05p
Cload_n outn 0 1.05p
Vinject_p outp_fb outp dc 0 ac {inject}
Vinject_n outn_fb outn dc 0 ac {inject*sense}
Iinject_p 0 outp_fb dc 0 ac {1-inject}
Iinject_n 0 outn_fb dc 0 ac {(1-inject)*sense}

* LNA
* Middlebrook injection between the drains and Rf, with the 50 ohm source and the
* mixer's in-band 155 ohm. One copy takes the voltage, the other the current,
* each with its own bias block.
xlna_v vdd 0 rfin_v out_v vdd ib_lna d_v df_v lna_loop
Rsource_v 0 block_v 50
Cblock_v block_v rfin_v 100p
Rload_v out_v thevenin 155
Vlna_inject df_v d_v dc 0 ac 1
xlna_i vdd 0 rfin_i out_i vdd ib_lna_x d_i df_i lna_loop
Rsource_i 0 block_i 50
Cblock_i block_i rfin_i 100p
Rload_i out_i thevenin 155
Vlna_meter df_i d_i dc 0
Ilna_inject 0 df_i dc 0 ac 1
xbias_lna vdd 0 0 0 ib_lna_x nc_i nc_q nc_dac_i nc_dac_q nc_vcm vdd bias

.control
* DIFFERENTIAL LOOP
alterparam sense=-1
alterparam inject=1
reset
ac dec 40 1k 10G
alterparam inject=0
reset
ac dec 40 1k 10G
let v1 = (ac1.v(outp_fb) - ac1.v(outn_fb)) / 2
let i1 = (ac1.i(vinject_p) - ac1.i(vinject_n)) / 2
let v2 = (ac2.v(outp_fb) - ac2.v(outn_fb)) / 2
let i2 = (ac2.i(vinject_p) - ac2.i(vinject_n)) / 2
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac diff_crossing when loop_db=0
meas ac diff_phase find loop_deg when loop_db=0
let pm_diff_deg = 180 + diff_phase
print pm_diff_deg

* COMMON-MODE LOOP
alterparam sense=1
alterparam inject=1
reset
ac dec 40 1k 10G
alterparam inject=0
reset
ac dec 40 1k 10G
let v1 = (ac3.v(outp_fb) + ac3.v(outn_fb)) / 2
let i1 = (ac3.i(vinject_p) + ac3.i(vinject_n)) / 2
let v2 = (ac4.v(outp_fb) + ac4.v(outn_fb)) / 2
let i2 = (ac4.i(vinject_p) + ac4.i(vinject_n)) / 2
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cm_crossing when loop_db=0
meas ac cm_phase find loop_deg when loop_db=0
let pm_cm_deg = 180 + cm_phase
print pm_cm_deg

* LNA SHUNT LOOP
setplot ac1
let voltage_ratio = -v(d_v) / v(df_v)
let current_ratio = i(vlna_meter) / (1 - i(vlna_meter))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac lna_crossing when loop_db=0 cross=last
meas ac lna_phase find loop_deg when loop_db=0 cross=last
let pm_lna_deg = 180 + lna_phase
print pm_lna_deg
.endc
.end
