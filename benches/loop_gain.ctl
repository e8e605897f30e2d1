* loop_gain: one case of sha_loop or mdac_loop, spliced into its foreach over the cases.
* The bench sets case, worst and worst_cm, and names the cut's nodes: out_p, out_n and out_cm
* on the amplifier's side, back_p, back_n and back_cm on the side that feeds it back.
* It prints the case's bias currents, then each loop's low-frequency gain, phase margin and
* crossover, and keeps the lowest margins in worst and worst_cm.
  reset
  save $out_p $out_n $out_cm $back_p $back_n $back_cm i(vcut_p) i(vcut_n) i(vcut_cm) i(vsense_sha) i(vsense_mdac)

  * Operating point
  destroy all
  op
  let sha_bias_ua = 1e6*i(vsense_sha)
  let mdac_bias_ua = 1e6*i(vsense_mdac)
  echo "{$case}_sha_bias_ua = $&sha_bias_ua"
  echo "{$case}_mdac_bias_ua = $&mdac_bias_ua"

  * Voltage and then current injection at the cut give the loop gain whatever the loading
  * on either side (Middlebrook).
  foreach mode 1 2
    destroy all

    * Differential loop, then common mode
    if $mode = 1
      alter vcut_p acmag = 1
      alter vcut_n acmag = 1
      ac dec 40 1e3 1e9
      let tv = -(v($out_p) - v($out_n))/(v($back_p) - v($back_n))
      alter vcut_p acmag = 0
      alter vcut_n acmag = 0
      alter icut_p acmag = 1
      alter icut_n acmag = 1
      ac dec 40 1e3 1e9
      let ir = ac2.i(vcut_p) - ac2.i(vcut_n)
      let ti = ir/(2 - ir)
      alter icut_p acmag = 0
      alter icut_n acmag = 0
      set prefix = "{$case}"
    else
      alter vcut_cm acmag = 1
      ac dec 40 1e3 1e9
      let tv = -v($out_cm)/v($back_cm)
      alter vcut_cm acmag = 0
      alter icut_cm acmag = 1
      ac dec 40 1e3 1e9
      let ir = ac2.i(vcut_cm)
      let ti = ir/(1 - ir)
      alter icut_cm acmag = 0
      set prefix = "{$case}_cm"
    end
    let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let low_db = loop_db[0]

    * Margin at every 0 dB crossing
    * A loop that peaks near 0 dB can cross more than once, so the lowest margin over all
    * crossings is kept. The first fall through 0 dB takes 180 deg plus the phase unwrapped
    * from 1 kHz, which keeps the sign of a loop past -180 deg. Later crossings take the
    * angle to -180 deg, since a resonance can carry the unwrapped phase a full turn away.
    * A loop that never crosses gets zero and fails its row.
    let found = 0
    let margin = 180
    let crossing = 0
    let count = length(loop_db)
    let k = 1
    while k < count
      let before = loop_db[k - 1]
      let after = loop_db[k]
      if before*after <= 0
        let part = before/(before - after)
        let phase_here = loop_phase[k - 1] + part*(loop_phase[k] - loop_phase[k - 1])
        if found = 0 & before > 0
          let here = 180 + phase_here
        else
          while phase_here > 180
            let phase_here = phase_here - 360
          end
          while phase_here <= -180
            let phase_here = phase_here + 360
          end
          let here = 180 - abs(phase_here)
        end
        if here < margin
          let margin = here
          let crossing = real(frequency[k - 1])*(real(frequency[k])/real(frequency[k - 1]))^part
        end
        let found = 1
      end
      let k = k + 1
    end
    if found = 0
      let margin = 0
    end
    let crossing_mhz = crossing/1e6
    echo "{$prefix}_loop_db = $&low_db"
    echo "{$prefix}_pm_deg = $&margin"
    echo "{$prefix}_crossover_mhz = $&crossing_mhz"

    if $mode = 1
      let lowest = $worst
      if margin < lowest
        set worst = "$&margin"
      end
    else
      let lowest = $worst_cm
      if margin < lowest
        set worst_cm = "$&margin"
      end
    end
  end
