* fu_th23_1 through every input edge of every state, with the partial-NULL holds
* ==============================================================================
* th23_sequences.sp : TH23 input sequences over one session
* ==============================================================================
* Steps of 2 ns, inputs (A B C):
*   000 001 000 010 000 100 000 001 011 001 000 001 101 001 011 010
*   000 010 011 111 011 001 101 100 000 010 110 010 011 010 110 100
*   101 111 101 100 110 111 110 010 000 100 101 001 000 100 110
* These cover the 33 input edges of the eleven reachable states, so every
* set, reset and hold of Z is seen at least once. Z is sampled 0.1 ns before
* each step ends.

Xdut A B C 0 0 vdd vdd Z fu_th23_1
Vdd  vdd 0 {vdd}
Cz   Z   0 5f

* ---- inputs -------------------------------------------------------------------
Va   ua  0 PWL(0 0 10n 0 10.05n 1 12n 1 12.05n 0 24n 0 24.05n 1 26n 1 26.05n 0
+              38n 0 38.05n 1 40n 1 40.05n 0 44n 0 44.05n 1 48n 1 48.05n 0
+              52n 0 52.05n 1 54n 1 54.05n 0 60n 0 60.05n 1 78n 1 78.05n 0
+              82n 0 82.05n 1 86n 1 86.05n 0 90n 0 90.05n 1)
Vb   ub  0 PWL(0 0 6n 0 6.05n 1 8n 1 8.05n 0 16n 0 16.05n 1 18n 1 18.05n 0
+              28n 0 28.05n 1 32n 1 32.05n 0 34n 0 34.05n 1 42n 1 42.05n 0
+              50n 0 50.05n 1 62n 1 62.05n 0 66n 0 66.05n 1 68n 1 68.05n 0
+              72n 0 72.05n 1 80n 1 80.05n 0 92n 0 92.05n 1)
Vc   uc  0 PWL(0 0 2n 0 2.05n 1 4n 1 4.05n 0 14n 0 14.05n 1 20n 1 20.05n 0
+              22n 0 22.05n 1 30n 1 30.05n 0 36n 0 36.05n 1 46n 1 46.05n 0
+              56n 0 56.05n 1 58n 1 58.05n 0 64n 0 64.05n 1 70n 1 70.05n 0
+              74n 0 74.05n 1 76n 1 76.05n 0 84n 0 84.05n 1 88n 1 88.05n 0)
Ea   A   0 ua 0 {vdd}
Eb   B   0 ub 0 {vdd}
Ec   C   0 uc 0 {vdd}

.control
tran 5p 94n
compose expected values 0 0 0 0 0 0 0 0 1 1 0 0 1 1 1 1
+ 0 0 1 1 1 1 1 1 0 0 1 1 1 1 1 1
+ 1 1 1 1 1 1 1 1 0 0 1 1 0 0 1
let supply = v(vdd)[0]
let errors = 0
let worst = 0
let step = 0
repeat 47
  let sample = step * 2n + 1.9n
  meas tran level find v(z) at=$&sample
  let miss = abs(level - expected[step] * supply) / supply
  if miss > 0.1
    let errors = errors + 1
  end
  if miss > worst
    let worst = miss
  end
  let step = step + 1
end
echo "th23_sequence_errors = $&errors"
let worst = worst * 100
echo "th23_worst_level_pct = $&worst"
.endc
.end
