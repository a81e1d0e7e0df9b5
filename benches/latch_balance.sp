vinlog latch core balance: OUTL against OUTR capacitance in the transfer state
.include $ROOT/benches/bench_lines.spice

vdd vdd 0 {vdd}

* transfer state with the tail off: enable high, auto-zero open, C_S top
* plates on OUTL, bottom plates on SENSE_N
xen vdd en en_n vdd 0 bench_line
xst vdd st st_n vdd 0 bench_line
xsn vdd sn sn_n vdd 0 bench_line
xaz az az_n vdd 0 bench_low
xsp sp sp_n vdd 0 bench_low
xsc sc sc_n vdd 0 bench_low

* one core driven on OUTL, one on OUTR, and one on OUTL with C_S cut off; the
* other latch node is held at the same level in each
.param level={vdd/2}
vl_outl outl_l 0 dc {level} ac 1
vl_outr outr_l 0 {level}
vr_outl outl_r 0 {level}
vr_outr outr_r 0 dc {level} ac 1
vo_outl outl_o 0 dc {level} ac 1
vo_outr outr_o 0 {level}
xso so so_n vdd 0 bench_low
vl_sn sn_source_l 0 0.2
rl_sn sn_source_l sense_n_l 100
vr_sn sn_source_r 0 0.2
rr_sn sn_source_r sense_n_r 100
vsp sp_source 0 0.2
rsp_l sp_source sense_p_l 10k
rsp_r sp_source sense_p_r 10k
vcal cal_source 0 1.1
rcal_l cal_source vcal_l 1k
rcal_r cal_source vcal_r 1k
rilat_l ilat_l 0 10g
rilat_r ilat_r 0 10g
rilat_o ilat_o 0 10g
rsn_o sn_source_r sense_n_o 100
rsp_o sp_source sense_p_o 10k
rcal_o cal_source vcal_o 1k

xl vdd 0 ilat_l sense_p_l sense_n_l vcal_l en en_n az az_n st st_n sp sp_n sc sc_n sc sc_n
+ sn sn_n sn sn_n outl_l outr_l vinlog_latch_core
xr vdd 0 ilat_r sense_p_r sense_n_r vcal_r en en_n az az_n st st_n sp sp_n sc sc_n sc sc_n
+ sn sn_n sn sn_n outl_r outr_r vinlog_latch_core
xo vdd 0 ilat_o sense_p_o sense_n_o vcal_o en en_n az az_n so so_n sp sp_n sc sc_n sc sc_n
+ sn sn_n sn sn_n outl_o outr_o vinlog_latch_core

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*1e5
let c_outl = -imag(i(vl_outl))/omega
let c_outr = -imag(i(vr_outr))/omega
let c_sample = imag(i(vl_sn))/omega
let c_top = c_outl + imag(i(vo_outl))/omega
let c_outl_pf = c_outl*1e12
let c_outr_pf = c_outr*1e12
let c_s_pf = c_sample*1e12
let c_top_pf = c_top*1e12
let balance_pct = 100*(c_outl/c_outr - 1)
let attenuation = c_outl/c_sample
print c_outl_pf c_outr_pf c_s_pf c_top_pf balance_pct attenuation
rusage
.endc
.end
