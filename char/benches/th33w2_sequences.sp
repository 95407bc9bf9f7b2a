* fu_th33w2_1 through every input edge of every state, with the partial-NULL holds
* ==============================================================================
* th33w2_sequences.sp : TH33W2 input sequences over one session
* ==============================================================================
* Steps of 2 ns, inputs (A B C), A weighted two:
*   000 001 000 010 000 100 000 001 011 001 101 001 000 010 011 010
*   110 010 000 100 101 100 000 100 110 100 101 111 011 001 011 010
*   011 111 101 001 101 100 110 111 110 010 110 010 000 001 011 111
* These cover the 36 input edges of the twelve reachable states, so every
* set, reset and hold of Z is seen at least once, the states 011 and 010 and
* 001 with Z low as well as high. Z is sampled 0.1 ns before each step ends.

Xdut A B C 0 0 vdd vdd Z fu_th33w2_1
Vdd  vdd 0 {vdd}
Cz   Z   0 5f

* ---- inputs -------------------------------------------------------------------
Va   ua  0 PWL(0 0 10n 0 10.05n 1 12n 1 12.05n 0 20n 0 20.05n 1 22n 1 22.05n 0
+              32n 0 32.05n 1 34n 1 34.05n 0 38n 0 38.05n 1 44n 1 44.05n 0
+              46n 0 46.05n 1 56n 1 56.05n 0 66n 0 66.05n 1 70n 1 70.05n 0
+              72n 0 72.05n 1 82n 1 82.05n 0 84n 0 84.05n 1 86n 1 86.05n 0
+              94n 0 94.05n 1)
Vb   ub  0 PWL(0 0 6n 0 6.05n 1 8n 1 8.05n 0 16n 0 16.05n 1 18n 1 18.05n 0
+              26n 0 26.05n 1 36n 1 36.05n 0 48n 0 48.05n 1 50n 1 50.05n 0
+              54n 0 54.05n 1 58n 1 58.05n 0 60n 0 60.05n 1 68n 1 68.05n 0
+              76n 0 76.05n 1 88n 1 88.05n 0 92n 0 92.05n 1)
Vc   uc  0 PWL(0 0 2n 0 2.05n 1 4n 1 4.05n 0 14n 0 14.05n 1 24n 1 24.05n 0
+              28n 0 28.05n 1 30n 1 30.05n 0 40n 0 40.05n 1 42n 1 42.05n 0
+              52n 0 52.05n 1 62n 1 62.05n 0 64n 0 64.05n 1 74n 1 74.05n 0
+              78n 0 78.05n 1 80n 1 80.05n 0 90n 0 90.05n 1)
Ea   A   0 ua 0 {vdd}
Eb   B   0 ub 0 {vdd}
Ec   C   0 uc 0 {vdd}

.control
tran 5p 96n
compose expected values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0
+ 1 1 0 0 1 1 0 0 1 1 1 1 1 1 1 1
+ 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1
let supply = v(vdd)[0]
let errors = 0
let worst = 0
let step = 0
repeat 48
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
echo "th33w2_sequence_errors = $&errors"
let worst = worst * 100
echo "th33w2_worst_level_pct = $&worst"
.endc
.end
