vinlog latch core offset after auto-zero, from the resolve times of residues of both signs
.include $ROOT/benches/schedule.spice

.param edge=2n transfer=50n gap={tick}
.param common=0.2 centre=0 half=6.875m
.option reltol=1e-4

* one sample conversion as the product runs it after idle (L = 2), with SENSE_N
* at 0.2 V so that the drop can take either sign; the transfer follows LAT_AZ by
* the two CLK_CNT edges of the controller's window. Each conversion's sources sit
* in series with those of the one before, so every line carries one waveform.
.subckt conversion en_in en_out enb_in enb_out az_in az_out st_in st_out sp_in sp_out
+ sn_in sn_out det_in det_out drop_in drop_out start=0 drop=0 tail=1
.param xfer={start+3*tick+transfer} stop={start+4*tick}
ven en_out en_in pwl(0 0 {start} 0 {start+edge} {vdd} {stop} {vdd} {stop+edge} 0)
venb enb_out enb_in pwl(0 0 {start} 0 {start+edge} {tail*vdd} {stop} {tail*vdd} {stop+edge} 0)
vaz az_out az_in pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vst st_out st_in pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*tick} {vdd} {start+2*tick+edge} 0
+ {xfer} 0 {xfer+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vsp sp_out sp_in pwl(0 0 {start} 0 {start+edge} {vdd} {start+2.5*tick} {vdd}
+ {start+2.5*tick+edge} 0)
vsn sn_out sn_in pwl(0 0 {xfer} 0 {xfer+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vdet det_out det_in pwl(0 0 {start+3*tick} 0 {start+3*tick+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vdrop drop_out drop_in pwl(0 0 {start} 0 {start+200n} {drop} {start+2.5*tick} {drop}
+ {start+2.5*tick+200n} 0)
.ends

* the pair of drops either side of the centre, then no drop and 0.5 V with the
* tail held off for the attenuation, each after a tick of idle
.param first=1u period={4*tick+gap}
.csparam first_xfer={first+3*tick+transfer} period={period} window={tick-transfer}
+ half={half}
xabove 0 a1 0 a2 0 a3 0 a4 0 a5 0 a6 0 a7 0 a8 conversion start={first} drop={centre+half}
xbelow a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 a8 b8 conversion start={first+period}
+ drop={centre-half}
xstill b1 c1 b2 c2 b3 c3 b4 c4 b5 c5 b6 c6 b7 c7 b8 c8 conversion start={first+2*period}
+ drop=0 tail=0
xstep c1 en_s c2 enb_s c3 az_s c4 st_s c5 sp_s c6 sn_s c7 det_s c8 drop_s conversion
+ start={first+3*period} drop=0.5 tail=0

.include $ROOT/benches/bench_lines.spice
vsupply vdd 0 {vdd}

* control lines through kit cells
ren en_s en_in 1k
renb enb_s enb_in 1k
raz az_s az_in 1k
rst st_s st_in 1k
rsp sp_s sp_in 1k
rsn sn_s sn_in 1k
rdet det_s det_in 1k
xen en_in lat_en lat_en_n vdd 0 bench_line
* the bias's LAT_EN, low only while the attenuation is measured
xenb enb_in lat_en_b lat_en_b_n vdd 0 bench_line
xaz az_in lat_az lat_az_n vdd 0 bench_line
xst st_in lat_st lat_st_n vdd 0 bench_line
xsp sp_in lat_sp lat_sp_n vdd 0 bench_line
xsn sn_in lat_sn lat_sn_n vdd 0 bench_line
xdet det_in det_en det_en_n vdd 0 bench_line
xsc lat_sc lat_sc_n vdd 0 bench_low
xpre pre pre_n vdd 0 bench_low
xgbuf gbuf gbuf_n vdd 0 bench_low
xota ota ota_n vdd 0 bench_low

* bench bias sink, calibration reference and sensor behind their impedances
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100
vcal_source vcal_source 0 1.1
rcal vcal_source vcal 50
ccal vcal 0 2p
vsense_p sense_p_source drop_s {common}
rsense_p sense_p_source sense_p 10k
csense_p sense_p 0 2p
vsense_n sense_n_source 0 {common}
rsense_n sense_n_source sense_n 10

xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat_en_b lat_en_b_n det_en det_en_n ota ota_n ilat idet iota
+ vinlog_bias
* the idle IDAC's 256 unit gates on VB
cvb vb 0 55p
xcore vdd 0 ilat sense_p sense_n vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n
+ lat_sp lat_sp_n lat_sc lat_sc_n lat_sc lat_sc_n lat_sn lat_sn_n lat_sn lat_sn_n outl outr
+ vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xload done 0 0 vdd vdd done_n sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(outl) v(outr)

* the pair holds 0.25 mV of residue either side of the centre (6.875 mV of
* drop). At that size both signs regenerate alike, and a 0.25 mV residue moves
* the split by 50 mV 6 to 9 us after the transfer, inside the 13 us window, at
* every corner and crossing. Pairs of 5 and 0.5 mV read the offset up to 70 and
* 5 uV low (slow). A die whose offset lies outside the pair is run again with
* the pair centred on the offset that its times give.
let centre = 0
let attempt = 1
while attempt <= 4
  alterparam centre = $&centre
  reset
  if attempt = 1
    let stop = first_xfer + 3*period + 1.2u
  else
    let stop = first_xfer + period + window
  end

* steps of at most 0.2 us while the latch regenerates: steps of up to 1 us moved
* the offset by 2 uV of residue
  tran 0.1u $&stop 0 200n
  let split = v(outr) - v(outl)

* resolve times: the split has moved 25 and 50 mV from its value before the
* transfer, in the direction that it holds at the end of the window
  let side = 0
  foreach below 0 1
    let transfer = first_xfer + $below*period
    let before = transfer - 20n
    let late = transfer + window - 100n
    let drop_mv = (centre + half - 2*$below*half)*1000
    unlet split_before split_late
    meas tran split_before find split at=$&before
    meas tran split_late find split at=$&late
    let direction = 0
    if split_late - split_before > 50m
      let direction = 1
    end
    if split_late - split_before < -50m
      let direction = -1
    end
    let direction_$below = direction
    let early_$below = 0
    let late_$below = 0
    if direction = 0
      echo "resolve attempt $&attempt drop_mv $&drop_mv undecided"
    else
      foreach level 25m 50m
        let target = split_before + direction*$level
        unlet crossing
        meas tran crossing when split=$&target cross=1 td=$&transfer
        let resolve_ns = (crossing - transfer)*1e9
        let split_mv = direction*$level*1000
        echo "resolve attempt $&attempt drop_mv $&drop_mv split_mv $&split_mv resolve_ns $&resolve_ns"
        let early_$below = late_$below
        let late_$below = crossing - transfer
      end
    end
    let side = side + direction*(1 - 2*$below)
  end

* attenuation: OUTL's step a microsecond after the transfer with the tail held
* off, so that nothing regenerates, for no drop and for 0.5 V
  if attempt = 1
    foreach index 2 3
      let transfer = first_xfer + $index*period
      let before = transfer - 20n
      let after = transfer + 1u
      unlet outl_before outl_after
      meas tran outl_before find v(outl) at=$&before
      meas tran outl_after find v(outl) at=$&after
      let step_uv = (outl_after - outl_before)*1e6
      let drop_mv = ($index - 2)*500
      echo "attenuation drop_mv $&drop_mv step_uv $&step_uv"
    end
  end

* done once the pair lies either side of the offset; otherwise the offset from
* the pair's times, with tau from the slope between the two splits, or the drop
* that left the latch undecided, is the next centre
  if side = 2
    break
  end
  if direction_0 = 0
    let centre = centre + half
  else
    if direction_1 = 0
      let centre = centre - half
    else
      if direction_0 <> direction_1
        break
      end
      let tau = (late_0 - early_0 + late_1 - early_1)/(2*ln(2))
      let ratio = exp((late_1 - late_0)/tau)
      let centre = centre - half*(ratio + 1)/(ratio - 1)
    end
  end
  if abs(centre) > 137.5m
    break
  end
  let attempt = attempt + 1
end
rusage
.endc
.end
