* dc_gain: the amplifier's DC gain as the stage loads it, spliced into sha_loop or mdac_loop
* after its cases, while the last one (a unity-gain phase) is still set. The bench names the
* cut's nodes as for loop_gain.
* The feedback factor is one at 1 Hz, so the loop gain there is the loaded amplifier's gain.
* The cut's DC offsets move the amplifier's output by the swing while the loop holds its input
* and every switch node at their null, as the shift sources of ota_fixture do.
  set gain_worst = 1000
  foreach offset -0.5 -0.25 0 0.25 0.5
    destroy all
    let shift_p = -1*$offset/2
    let shift_n = $offset/2
    alter vcut_p dc = $&shift_p
    alter vcut_n dc = $&shift_n

    * Voltage, then current injection
    alter vcut_p acmag = 1
    alter vcut_n acmag = 1
    ac lin 1 1 1
    let tv = -(v($out_p) - v($out_n))/(v($back_p) - v($back_n))
    alter vcut_p acmag = 0
    alter vcut_n acmag = 0
    alter icut_p acmag = 1
    alter icut_n acmag = 1
    ac lin 1 1 1
    let ir = ac2.i(vcut_p) - ac2.i(vcut_n)
    let ti = ir/(2 - ir)
    alter icut_p acmag = 0
    alter icut_n acmag = 0
    let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
    let value = db(loop)

    if $offset = -0.5
      echo "dc_gain_db_m050 = $&value"
    end
    if $offset = -0.25
      echo "dc_gain_db_m025 = $&value"
    end
    if $offset = 0
      echo "dc_gain_db_0 = $&value"
    end
    if $offset = 0.25
      echo "dc_gain_db_p025 = $&value"
    end
    if $offset = 0.5
      echo "dc_gain_db_p050 = $&value"
    end
    let lowest = $gain_worst
    if value < lowest
      set gain_worst = "$&value"
    end
  end
  alter vcut_p dc = 0
  alter vcut_n dc = 0
  echo "dc_gain_db = $gain_worst"
