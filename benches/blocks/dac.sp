* Suklat trim DAC testbench
.option method=gear reltol=1e-4
.param edge=50p

* supplies
Vvdd vdd 0 {vdd}
Vtop top 0 dc {vdd} pwl(0 {vdd} 5n {vdd} {5n+edge} {vdd-0.02} 10n {vdd-0.02} {10n+edge} {vdd})
Vref supply 0 {vdd}

* range bias from a sixteen-unit diode
Xdiode vdac vdac supply supply sg13_lv_pmos w=4.8u l=0.6u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
Ibias vdac 0 6.4u

* preamplifier loads
Rp top outp 2.3k
Rn top outn 2.3k
Ip outp 0 150u
In outn 0 150u
Cp outp 0 25f
Cn outn 0 25f

* sense port currents
Vportp portp outp 0
Vportn portn outn 0

* code 0, 128, 64, 96 at 20, 120 and 220 ns
Vside side 0 {vdd}
Vd7 d7 0 dc 0 pwl(0 0 20n 0 {20n+edge} {vdd} 120n {vdd} {120n+edge} 0)
Vd6 d6 0 dc 0 pwl(0 0 120n 0 {120n+edge} {vdd})
Vd5 d5 0 dc 0 pwl(0 0 220n 0 {220n+edge} {vdd})
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
.csparam vddc={vdd}

Xdac vdd 0 vdac side d7 d6 d5 d4 d3 d2 d1 d0 portp portn suklat_dac

.control
set num_threads=1
set settle_worst = 0
set err16_worst = 0
set vsd_worst = 10000
set margin_worst = 10000
set drop_worst = 0

* run both ranges
foreach ib 6.4 2.3
  set range = slow
  if $ib > 5
    set range = fast
  end
  if $ib > 5
    alter ibias dc = 6.4u
  else
    alter ibias dc = 2.3u
  end
  echo "running the $range range"

* full scale into either port
  foreach code 0 1 127 128 255
    let c = $code
    let k = 0
    while k < 8
      let lev = (floor(c/2^k) - 2*floor(c/2^(k+1)))*vddc
      alter vd$&k dc = lev
      let k = k + 1
    end
    alter vside dc = vddc
    op
    let tmp = i(vportp)
    set ip$code = "$&tmp"
    if $code = 255
      let tmp = @n.xdac.xunit7.nsg13_lv_pmos[gm]/@n.xdac.xunit7.nsg13_lv_pmos[ids]
      set gm_id = "$&tmp"
      alter vside dc = 0
      op
      let tmp = i(vportn)
      set in255 = "$&tmp"
      alter vside dc = vddc
    end
  end
  let ip255 = $ip255
  let ip0 = $ip0
  let ip127 = $ip127
  let ip128 = $ip128
  let in255 = $in255
  let gm_id = $gm_id
* estimate unit mismatch from the kit pMOS coefficients
  let sigma_vt = 0.0022/sqrt(0.18)
  let sigma_beta = 0.0033/sqrt(0.18)
  let ifs = ip255
  if in255 < ifs
    let ifs = in255
  end
  let lsb = (ip255 - ip0)/255
  let dnl = (ip128 - ip127)/lsb - 1
  let sigma_unit = sqrt((gm_id*sigma_vt)^2 + sigma_beta^2)
  let dnl_sigma = sqrt(255)*sigma_unit
  let ifs_ua = ifs*1e6
  let lsb_na = lsb*1e9
  echo "ifs_{$range}_ua = $&ifs_ua"
  set ifs_$range = "$&ifs_ua"
  echo "lsb_{$range}_na = $&lsb_na"
  echo "dnl_msb_{$range}_lsb = $&dnl"
  echo "dnl_sigma_{$range}_lsb = $&dnl_sigma"

* hold the outputs at vdd - 0.23 V at full code
  let iset = 0.23/2.3k + ifs
  alter ip dc = iset
  alter in dc = iset
  alter ip dc = iset
  foreach pass 1 2 3
    op
    let iset = 0.23/2.3k + i(vportp)
    alter ip dc = iset
  end
  op
  let vout = (vddc - v(outp))*1e3
  echo "vout_drop_{$range}_mv = $&vout"
  foreach bit 0 1 2 3 4 5 6 7
    let vsd = (vddc - v(xdac.tail{$bit}))*1e3
    let margin = vsd - @n.xdac.xunit{$bit}.nsg13_lv_pmos[vdss]*1e3
    let drop = (v(xdac.tail{$bit}) - v(xdac.sum))*1e3
    if vsd < $vsd_worst
      set vsd_worst = "$&vsd"
    end
    if margin < $margin_worst
      set margin_worst = "$&margin"
    end
    if drop > $drop_worst
      set drop_worst = "$&drop"
    end
  end
  let vsd_stack = vddc - v(xdac.sum)
  let vsd_stack_mv = vsd_stack*1e3
  let vdump_mv = (v(xdac.dump) - v(xdac.sum))*1e3
  echo "vsd_stack_{$range}_mv = $&vsd_stack_mv"
  alter ip dc = 150u
  alter in dc = 150u
  foreach bit 0 1 2 3 4 5 6 7
    alter vd$bit dc = 0
  end

* dump against sum at code 0 and 128
  foreach code 0 128
    alter vd7 dc = 0
    if $code = 128
      alter vd7 dc = vddc
    end
    op
    let vdump_mv = (v(xdac.dump) - v(xdac.sum))*1e3
    echo "dump_minus_sum_{$range}_{$code}_mv = $&vdump_mv"
  end
  alter vd7 dc = 0

* step the code and the load top
  tran 5p 320n 0 20p
  let diff = v(outp) - v(outn)
  meas tran idd0 avg i(vvdd) from=1n to=4n
  let idd_ua = -idd0*1e6
  echo "idd_code0_{$range}_ua = $&idd_ua"
  meas tran v0 avg diff from=15n to=19n
  let vprev = v0
  foreach start 20 120 220
    let t0 = $start*1e-9
    let t1 = t0 + 95n
    meas tran vfin avg diff from=$&t1 to={$&t1+4n}
    let tol = 0.003*abs(vfin - vprev)
    let outside = abs(diff - vfin) gt tol
    let inwindow = (time ge t0) * (time le t1)
    let tlast = vecmax(time*outside*inwindow)
    if tlast < t0
      let tlast = t0
    end
    let t16 = t0 + 16n
    meas tran v16 find diff at=$&t16
    let err16 = abs(v16 - vfin)/abs(vfin - vprev)*100
    let ts = (tlast - t0)*1e9
    echo "settle_{$range}_step_at_{$start}ns = $&ts"
    echo "settle_err16_{$range}_step_at_{$start}ns_pct = $&err16"
    if ts > $settle_worst
      set settle_worst = "$&ts"
    end
    if err16 > $err16_worst
      set err16_worst = "$&err16"
    end
    let vprev = vfin
  end
end

* common kick on either side at code 0
alter ibias dc = 6.4u
foreach s 1 0
  alter vside dc = $s*vddc
  tran 1p 10n 0 5p
  let diff = v(outp) - v(outn)
  meas tran dmax max diff from=4.9n to=10n
  meas tran dmin min diff from=4.9n to=10n
  meas tran dref avg diff from=4n to=4.9n
  let kick = (dmax - dref)*1e3
  if dref - dmin > dmax - dref
    let kick = -(dref - dmin)*1e3
  end
  set kick$s = "$&kick"
end
let k1 = $kick1
let k0 = $kick0
let side_kick = k1 - k0

echo "vsd_min_mv = $vsd_worst"
echo "vsat_margin_min_mv = $margin_worst"
echo "switch_drop_max_mv = $drop_worst"
echo "settle_ns = $settle_worst"
echo "settle_err16_pct = $err16_worst"
echo "kick_side1_mv = $&k1"
echo "kick_side0_mv = $&k0"
echo "side_kick_mv = $&side_kick"
.endc
.end
