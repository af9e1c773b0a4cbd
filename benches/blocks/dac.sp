* Suklat trim DAC testbench
* The DAC sinks its current from outn (side = 1) or outp (side = 0) through cascodes; each output
* has the preamplifier's load: 2.08 kohm to vdd, a 150 uA sink for the pair's share and 25 fF.
* The unit currents iuf and ius (0.30 and 0.10 uA) move with --at iuf=0.4u --at ius=0.15u. Under
* --samples N each run is one fixed-seed mismatch sample, so dnl_msb_* is that sample's MSB step.
.option method=gear reltol=1e-4
.param edge=50p iuf=0.30u ius=0.10u

* supplies
* vdd feeds the DAC alone, so -i(vvdd) is the DAC's own supply current. The load top steps
* down 20 mV at 5 ns and back at 10 ns for the side-symmetry test.
Vvdd vdd 0 {vdd}
Vtop top 0 dc {vdd} pwl(0 {vdd} 5n {vdd} {5n+edge} {vdd-0.02} 10n {vdd-0.02} {10n+edge} {vdd})
Vref supply 0 {vdd}

* range bias from a 75-unit diode, as in the bias block
Xdiode vbn vbn 0 0 sg13_lv_nmos w=22.5u l=1u ng=75 as=4.32p ad=4.32p ps=51.6u pd=51.6u
Ibias supply vbn {75*iuf}
Rbias vbn 0 10meg

* cascode bias reference at the fast unit current in both ranges
Xdiode_fast vbf vbf 0 0 sg13_lv_nmos w=22.5u l=1u ng=75 as=4.32p ad=4.32p ps=51.6u pd=51.6u
Ibias_fast supply vbf {75*iuf}
Rbias_fast vbf 0 10meg

* preamplifier loads
Rp top outp 2.08k
Rn top outn 2.08k
Ip outp 0 150u
In outn 0 150u
Cp outp 0 25f
Cn outn 0 25f

* sense port currents, positive into the DAC
Vportp outp portp 0
Vportn outn portn 0

* code 0, 128, 64, 96 at 20, 120 and 220 ns
Vside side 0 {vdd}
* Each stepped bit is a constant source, altered for the static codes, on top of its step.
Vd7 d7 s7 0
Vs7 s7 0 pwl(0 0 20n 0 {20n+edge} {vdd} 120n {vdd} {120n+edge} 0)
Vd6 d6 s6 0
Vs6 s6 0 pwl(0 0 120n 0 {120n+edge} {vdd})
Vd5 d5 s5 0
Vs5 s5 0 pwl(0 0 220n 0 {220n+edge} {vdd})
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
.csparam vddc={vdd}
.csparam iufc={iuf}
.csparam iusc={ius}

Xdac vdd 0 vbn vbf side d7 d6 d5 d4 d3 d2 d1 d0 portp portn suklat_dac

.control
set num_threads=1
set margin_worst = 10000
set drop_worst = 0
set settle_worst = 0
set err16_worst = 0
set err32_worst = 0

foreach r 1 0
  if $r = 1
    set range = fast
    let ib = 75*iufc
  else
    set range = slow
    let ib = 75*iusc
  end
  alter ibias dc = ib
  echo "running the $range range"

* static codes on side 1 (outn)
  alter vside dc = vddc
  foreach code 0 1 31 32 63 64 96 127 128 255
    let c = $code
    let k = 0
    while k < 8
      let lev = (floor(c/2^k) - 2*floor(c/2^(k+1)))*vddc
      alter vd$&k dc = lev
      let k = k + 1
    end
    op
    let tmp = i(vportn)
    set in{$code} = "$&tmp"
    let tmp = i(vportp)
    set ipoff{$code} = "$&tmp"
    let tmp = v(xdac.sum)
    let vsum_mv = v(xdac.sum)*1e3
    let vdump_mv = v(xdac.dump)*1e3
    if ($code = 0) | ($code = 127) | ($code = 128) | ($code = 255)
      echo "vsum_{$range}_{$code}_mv = $&vsum_mv"
      echo "vdump_{$range}_{$code}_mv = $&vdump_mv"
    end
    let tmp = -i(vvdd)
    set idd{$code} = "$&tmp"
    let s5 = 0
    let s6 = 0
    let s7 = 0
    foreach bit 0 1 2 3 4 5 6 7
      let tmp = @n.xdac.xunit{$bit}.nsg13_lv_nmos[ids]
      if $bit < 5
        let s5 = s5 + tmp
      end
      if $bit < 6
        let s6 = s6 + tmp
      end
      if $bit < 7
        let s7 = s7 + tmp
      end
      set t{$bit}x{$code} = "$&tmp"
* saturation margin of every unit, and the drop across its closed switch
      let margin = (v(xdac.tail{$bit}) - @n.xdac.xunit{$bit}.nsg13_lv_nmos[vdss])*1e3
      if margin < $margin_worst
        set margin_worst = "$&margin"
      end
      let on = floor(c/2^$bit) - 2*floor(c/2^($bit+1))
      let drop = (on*v(xdac.sum) + (1 - on)*v(xdac.dump) - v(xdac.steer{$bit}))*1e3
      if drop > $drop_worst
        set drop_worst = "$&drop"
      end
    end
    set s5x{$code} = "$&s5"
    set s6x{$code} = "$&s6"
    set s7x{$code} = "$&s7"
    if $code = 255
      let tmp = @n.xdac.xunit7.nsg13_lv_nmos[gm]/@n.xdac.xunit7.nsg13_lv_nmos[ids]
      set gm_id = "$&tmp"
      let tmp = v(xdac.vcn)
      set vcn = "$&tmp"
    end
  end

* full scale into outp on side 0
  alter vside dc = 0
  foreach code 0 255
    let c = $code
    let k = 0
    while k < 8
      let lev = (floor(c/2^k) - 2*floor(c/2^(k+1)))*vddc
      alter vd$&k dc = lev
      let k = k + 1
    end
    op
    let tmp = i(vportp)
    set ip{$code} = "$&tmp"
  end
  alter vside dc = vddc

* full scale, LSB and the MSB step
  let in0 = $in0
  let in255 = $in255
  let ip0 = $ip0
  let ip255 = $ip255
  let lsb = (in255 - in0)/255
  let ifs_outn_ua = (in255 - in0)*1e6
  let ifs_outp_ua = (ip255 - ip0)*1e6
  let bleed_ua = in0*1e6
  let off_side_ua = $ipoff255*1e6
  let lsb_na = lsb*1e9
  let dnl = ($in128 - $in127)/lsb - 1
  echo "ifs_{$range}_outn_ua = $&ifs_outn_ua"
  echo "ifs_{$range}_outp_ua = $&ifs_outp_ua"
  echo "bleed_{$range}_ua = $&bleed_ua"
  echo "unselected_port_{$range}_ua = $&off_side_ua"
  echo "lsb_{$range}_na = $&lsb_na"
  echo "dnl_msb_{$range}_lsb = $&dnl"

* MSB step from the kit's mismatch coefficients (sg13g2_moslv_mismatch.lib): per device instance,
* delvto 3.9 mV um and factuo 0.5% um over sqrt(w l), w by 4 nm and l by 2 nm. Code 128 and code 127
* share no unit, so 255 unit variances add; the w and l shifts add once a bit.
  let gm_id = $gm_id
  let sigma_vt = 0.0039/sqrt(0.3)
  let sigma_beta = 0.005/sqrt(0.3)
  let sigma_unit = sqrt((gm_id*sigma_vt)^2 + sigma_beta^2)
  let var_wl = 8*(4e-9/0.3e-6)^2 + ((4^8 - 1)/3)*(2e-9/1e-6)^2
  let dnl_sigma = sqrt(255*sigma_unit^2 + var_wl)
  let sigma_unit_pct = sigma_unit*100
  echo "gm_id_unit_{$range} = $&gm_id"
  echo "sigma_unit_{$range}_pct = $&sigma_unit_pct"
  echo "dnl_msb_sigma_{$range}_lsb = $&dnl_sigma"

* error at each major transition from the units' drain voltages alone: the change of the
* bits' own currents between their summing and dumped states, in LSB of the port current
  let e128 = (($t7x128 - $t7x127) - ($s7x127 - $s7x128))/lsb
  let e64 = (($t6x64 - $t6x63) - ($s6x63 - $s6x64))/lsb
  let e32 = (($t5x32 - $t5x31) - ($s5x31 - $s5x32))/lsb
  echo "drain_error_{$range}_128_lsb = $&e128"
  echo "drain_error_{$range}_64_lsb = $&e64"
  echo "drain_error_{$range}_32_lsb = $&e32"

  let vcn_mv = $vcn*1e3
  echo "vcn_{$range}_mv = $&vcn_mv"

* the DAC's own supply: dump and bias at code 0, bias alone at full code
  let idd0 = $idd0*1e6
  let idd255 = $idd255*1e6
  let bias_pct = $idd255/(in255 - in0)*100
  echo "idd_{$range}_code0_ua = $&idd0"
  echo "idd_{$range}_code255_ua = $&idd255"
  echo "bias_{$range}_pct_of_fs = $&bias_pct"

* headroom: pull outn down at full code until the port current leaves 1% of its value
  let c = 255
  let k = 0
  while k < 8
    alter vd$&k dc = vddc
    let k = k + 1
  end
  let imax = (vddc + 0.05)/2.08k
  dc in 150u $&imax 1u
  let iport = i(vportn)
  let bad = abs(iport/iport[0] - 1) gt 0.01
  let headroom_mv = vecmax(v(outn)*bad)*1e3
  let vout_nominal_mv = v(outn)[0]*1e3
  echo "outn_at_full_code_{$range}_mv = $&vout_nominal_mv"
  echo "headroom_{$range}_mv = $&headroom_mv"
  alter in dc = 150u
  let k = 0
  while k < 8
    alter vd$&k dc = 0
    let k = k + 1
  end

* step the code 0, 128, 64, 96 and read the output difference
  tran 10p 320n 0 50p
  let diff = v(outp) - v(outn)
  meas tran v0 avg diff from=15n to=19n
  let vprev = v0
  foreach start 20 120 220
    let t0 = $start*1e-9
    let t1 = t0 + 95n
    let t2 = t0 + 99n
    meas tran vfin avg diff from=$&t1 to=$&t2
    let step = abs(vfin - vprev)
    let outside = abs(diff - vfin) gt 0.003*step
    let inwindow = (time ge t0) * (time le t1)
    let tlast = vecmax(time*outside*inwindow)
    if tlast < t0
      let tlast = t0
    end
    let ts = (tlast - t0)*1e9
    let t16 = t0 + 16n
    let t32 = t0 + 32n
    meas tran v16 find diff at=$&t16
    meas tran v32 find diff at=$&t32
    let err16 = abs(v16 - vfin)/step*100
    let err32 = abs(v32 - vfin)/step*100
    echo "settle_{$range}_step_at_{$start}ns = $&ts"
    echo "settle_err16_{$range}_step_at_{$start}ns_pct = $&err16"
    echo "settle_err32_{$range}_step_at_{$start}ns_pct = $&err32"
    if ts > $settle_worst
      set settle_worst = "$&ts"
    end
    if err16 > $err16_worst
      set err16_worst = "$&err16"
    end
    if err32 > $err32_worst
      set err32_worst = "$&err32"
    end
    let vprev = vfin
  end

* side symmetry: a 20 mV common step on both outputs at code 0 and full code, either side
  foreach code 0 255
    let k = 0
    while k < 8
      if $code = 255
        alter vd$&k dc = vddc
      else
        alter vd$&k dc = 0
      end
      let k = k + 1
    end
    foreach s 1 0
      alter vside dc = $s*vddc
      tran 2p 12n 0 5p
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
    echo "kick_{$range}_code{$code}_side1_mv = $&k1"
    echo "kick_{$range}_code{$code}_side0_mv = $&k0"
    echo "side_kick_{$range}_code{$code}_mv = $&side_kick"
  end
  alter vside dc = vddc
  let k = 0
  while k < 8
    alter vd$&k dc = 0
    let k = k + 1
  end
end

echo "vsat_margin_min_mv = $margin_worst"
echo "switch_drop_max_mv = $drop_worst"
echo "settle_ns = $settle_worst"
echo "settle_err16_pct = $err16_worst"
echo "settle_err32_pct = $err32_worst"
.endc
.end
