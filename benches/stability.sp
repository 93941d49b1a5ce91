Orobal loop gain of the LNA and balun feedback loops
* Tian's double-injection method (M. Tian et al., "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001): 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), with
* Tv = -v(fb)/v(rfin) from the voltage probe and Ti = i(fb)/i(rfin) from the current probe, each
* current flowing from the probe into its side. The probes of the loop not under test carry no AC.

.param hgmode=1 vlna=0 ilna=0 vbal=0 ibal=0 rsource=50

* TOP LEVEL, EACH FB PORT SPLIT FROM RFIN BY A PROBE
xctrl hg en hg_en hg_enb lg_en lg_enb vdd 0 ctrl
xbias iref hg_en hg_enb lg_en lg_enb vb_cg vb_fb vb_cs vb_bal vb_mhg vb_mlg vb_lo vdd 0 bias
xlna rfin lna_fb lna_outp lna_outn vb_cg vb_fb vb_cs hg_en vdd 0 lna
xbalun rfin bal_fb bout vb_bal hg_enb vdd 0 balun
xmixer lna_outp lna_outn rfin bout lop lon ifp ifn vb_mhg vb_mlg vb_lo vdd 0 mixer

vprobe_lna lna_fb rfin dc 0 ac {vlna}
iprobe_lna 0 rfin dc 0 ac {ilna}
vprobe_bal bal_fb rfin dc 0 ac {vbal}
iprobe_bal 0 rfin dc 0 ac {ibal}

* WIRE LOADS OF THE TOP LEVEL
cw_rfin rfin 0 30f
cw_outp lna_outp 0 15f
cw_outn lna_outn 0 15f
cw_bout bout 0 15f
cw_lop lop 0 20f
cw_lon lon 0 20f
cw_ifp ifp 0 10f
cw_ifn ifn 0 10f
cw_cg vb_cg 0 10f
cw_fb vb_fb 0 10f
cw_cs vb_cs 0 10f
cw_bal vb_bal 0 10f
cw_mhg vb_mhg 0 10f
cw_mlg vb_mlg 0 10f
cw_lo vb_lo 0 10f

* SUPPLY, REFERENCE AND MODE PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {hgmode*vdd}
rhg hg_drive hg 1k
ren en vdd 1k

* RF SOURCE AND PAD
* The source runs at 50 ohm, then open (antenna off) and shorted (ESD clamp on), on the board
* side of the DC block.
vrf rf_src 0 dc 0
rrf rf_src rf_s {rsource}
cblock rf_s rf_board 1n
lpad rf_board rf_pad 1.5n
rpad rf_pad rfin 1.13
cpad rfin 0 300f

* LO HELD
vlop lop_src 0 dc 1.0
rlop lop_src lop 50
vlon lon_src 0 dc 0
rlon lon_src lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
save rfin lna_fb bal_fb vprobe_lna#branch vprobe_bal#branch

foreach source 0 1 2
  if $source eq 0
    alterparam rsource=50
  end
  if $source eq 1
    alterparam rsource=1e12
  end
  if $source eq 2
    alterparam rsource=1e-3
  end

  foreach loop 0 1
    * LOOP GAIN
    if $loop eq 0
      alterparam hgmode=1
      alterparam vlna=1
      reset
      ac dec 40 10meg 50g
      set voltage_plot = $curplot
      alterparam vlna=0
      alterparam ilna=1
      reset
      ac dec 40 10meg 50g
      alterparam ilna=0
      let tv = -{$voltage_plot}.v(lna_fb)/{$voltage_plot}.v(rfin)
      let ti = -vprobe_lna#branch/(1 + vprobe_lna#branch)
    else
      alterparam hgmode=0
      alterparam vbal=1
      reset
      ac dec 40 10meg 50g
      set voltage_plot = $curplot
      alterparam vbal=0
      alterparam ibal=1
      reset
      ac dec 40 10meg 50g
      alterparam ibal=0
      let tv = -{$voltage_plot}.v(bal_fb)/{$voltage_plot}.v(rfin)
      let ti = -vprobe_bal#branch/(1 + vprobe_bal#branch)
    end
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)

    * PHASE MARGIN
    * Taken as 180 minus the magnitude of the principal phase at every crossing of |T| = 1, worst
    * crossing kept, so a loop with its coupling's phase lead is judged by its distance from -1.
    * The magnitudes are interpolated, because a phase that wraps at +-180 between two points
    * would otherwise average to zero and hide a loop with no margin.
    let gain = abs(loop_gain)
    let phase = 180/pi*ph(loop_gain)
    let pm_deg = 180 + 0*gain[0]
    let crossings = 0
    let k = 1
    while k < length(gain)
      let a = gain[k-1] - 1
      let b = gain[k] - 1
      if (a*b <= 0) & (a <> b)
        let pm = 180 - (abs(phase[k-1]) + a/(a - b)*(abs(phase[k]) - abs(phase[k-1])))
        if pm < pm_deg
          let pm_deg = pm
        end
        let crossings = crossings + 1
      end
      let k = k + 1
    end

    * GAIN MARGIN
    * At each crossing of the negative real axis, where the imaginary part changes sign with the
    * real part below zero, |T| is interpolated between the two points.
    let gm_db = 1e3 + 0*gain[0]
    let phase_crossings = 0
    let k = 1
    while k < length(gain)
      let a = imag(loop_gain[k-1])
      let b = imag(loop_gain[k])
      if (a*b <= 0) & (a <> b) & (real(loop_gain[k-1]) < 0)
        let margin = -20*log10(gain[k-1] + a/(a - b)*(gain[k] - gain[k-1]))
        if margin < gm_db
          let gm_db = margin
        end
        let phase_crossings = phase_crossings + 1
      end
      let k = k + 1
    end

    let peak = vecmax(gain)
    set tag = lna
    if $loop eq 1
      set tag = balun
    end
    if $source eq 1
      set tag = {$tag}_open
    end
    if $source eq 2
      set tag = {$tag}_short
    end
    echo "pm_{$tag}_deg = $&pm_deg"
    echo "peak_loop_gain_{$tag} = $&peak"
    echo "gain_crossings_{$tag} = $&crossings"
    if phase_crossings > 0
      echo "gm_{$tag}_db = $&gm_db"
    else
      echo "$tag loop: the phase never reaches -180 deg, so the gain margin is unbounded"
    end
    destroy all
  end
end
.endc
.end
