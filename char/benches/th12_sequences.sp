* fu_th12_1 through every input edge of every reachable state
* ==============================================================================
* th12_sequences.sp : TH12 input sequences over one session
* ==============================================================================
* Written by char/sequence_bench.tcl from cells/model/fu_th12_1.table.
* Steps of 2 ns, inputs (A B):
*   00 10 00 01 11 01 00 10 11 10
* These cover the 8 input edges of the 4 reachable states, so every
* set, reset and hold is seen at least once. Outputs are sampled 0.1 ns before
* each step ends.

Xdut A B 0 0 vdd vdd Z fu_th12_1
Vdd  vdd 0 {vdd}
Cz   Z   0 5f

* ---- inputs ------------------------------------------------------------------
Va   ua  0 PWL(0 0 2n 0 2.05n 1 4n 1 4.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 14n 0
+             14.05n 1)
Vb   ub  0 PWL(0 0 6n 0 6.05n 1 12n 1 12.05n 0 16n 0 16.05n 1 18n 1 18.05n 0)
Ea   A   0 ua 0 {vdd}
Eb   B   0 ub 0 {vdd}

.control
tran 5p 20n
compose expected_z values 0 1 0 1 1 1 0 1 1 1
let supply = v(vdd)[0]
let errors = 0
let worst = 0
let step = 0
repeat 10
  let sample = step * 2n + 1.9n
  meas tran level find v(z) at=$&sample
  let miss = abs(level - expected_z[step] * supply) / supply
  if miss > 0.1
    let errors = errors + 1
  end
  if miss > worst
    let worst = miss
  end
  let step = step + 1
end
echo "th12_sequence_errors = $&errors"
let worst = worst * 100
echo "th12_worst_level_pct = $&worst"
.endc
.end
