* fu_th34w2_1 through every input edge of every reachable state
* ==============================================================================
* th34w2_sequences.sp : TH34W2 input sequences over one session
* ==============================================================================
* Written by char/sequence_bench.tcl from cells/model/fu_th34w2_1.table.
* Steps of 2 ns, inputs (A B C D):
*   0000 1000 0000 0100 1100 0100 1100 1000 0000 0010 1010 0010 1010 1110 0110 1110
*   1010 1000 1100 1110 1100 1101 0101 1101 1001 0001 1001 1101 1111 0111 1111 1011
*   0011 1011 1111 1101 1100 0100 0000 0001 1001 1011 1001 1000 1010 1011 1010 0010
*   0110 0010 0000 1000 1100 0100 0110 0100 0101 0001 0101 0111 0011 0111 0101 0100
*   0110 0111 0110 1110 1111 1110 0110 0010 0011 0001 0011 0010 1010 1000 1001 0001
*   0000 1000 1010 0010 0000 1000 1001 0001 0000 0100 0000 0100 0110 1110 0110 0010
*   0000 0100 0101 1101 0101 0001 0000 0010 0110 0010 0000 0010 0011 1011 0011 0001
*   0000 0001 0101 0001 0011 0111 0011 0001 0000 0001 0000 0100 0110 0100 0110 0111
*   0011 0001 0000 0100 0101 0111 0011 0001 0000 0100 0101 0100 0000 0010 0011 0001
*   0011 0010
* These cover the 92 input edges of the 23 reachable states, so every
* set, reset and hold is seen at least once. Outputs are sampled 0.1 ns before
* each step ends.

Xdut A B C D 0 0 vdd vdd Z fu_th34w2_1
Vdd  vdd 0 {vdd}
Cz   Z   0 5f

* ---- inputs ------------------------------------------------------------------
Va   ua  0 PWL(0 0 2n 0 2.05n 1 4n 1 4.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0
+             12.05n 1 16n 1 16.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 24n 0
+             24.05n 1 28n 1 28.05n 0 30n 0 30.05n 1 44n 1 44.05n 0 46n 0
+             46.05n 1 50n 1 50.05n 0 52n 0 52.05n 1 58n 1 58.05n 0 60n 0
+             60.05n 1 64n 1 64.05n 0 66n 0 66.05n 1 74n 1 74.05n 0 80n 0
+             80.05n 1 94n 1 94.05n 0 102n 0 102.05n 1 106n 1 106.05n 0 134n 0
+             134.05n 1 140n 1 140.05n 0 152n 0 152.05n 1 158n 1 158.05n 0
+             162n 0 162.05n 1 166n 1 166.05n 0 170n 0 170.05n 1 174n 1
+             174.05n 0 186n 0 186.05n 1 188n 1 188.05n 0 198n 0 198.05n 1
+             200n 1 200.05n 0 218n 0 218.05n 1 220n 1 220.05n 0)
Vb   ub  0 PWL(0 0 6n 0 6.05n 1 14n 1 14.05n 0 26n 0 26.05n 1 32n 1 32.05n 0
+             36n 0 36.05n 1 48n 1 48.05n 0 54n 0 54.05n 1 62n 1 62.05n 0 68n 0
+             68.05n 1 76n 1 76.05n 0 96n 0 96.05n 1 98n 1 98.05n 0 104n 0
+             104.05n 1 114n 1 114.05n 0 116n 0 116.05n 1 120n 1 120.05n 0
+             122n 0 122.05n 1 142n 1 142.05n 0 178n 0 178.05n 1 180n 1
+             180.05n 0 182n 0 182.05n 1 190n 1 190.05n 0 194n 0 194.05n 1
+             202n 1 202.05n 0 208n 0 208.05n 1 210n 1 210.05n 0 228n 0
+             228.05n 1 230n 1 230.05n 0 234n 0 234.05n 1 236n 1 236.05n 0
+             246n 0 246.05n 1 256n 1 256.05n 0 262n 0 262.05n 1 268n 1
+             268.05n 0 274n 0 274.05n 1 280n 1 280.05n 0)
Vc   uc  0 PWL(0 0 18n 0 18.05n 1 34n 1 34.05n 0 38n 0 38.05n 1 40n 1 40.05n 0
+             56n 0 56.05n 1 70n 1 70.05n 0 82n 0 82.05n 1 84n 1 84.05n 0 88n 0
+             88.05n 1 100n 1 100.05n 0 108n 0 108.05n 1 110n 1 110.05n 0
+             118n 0 118.05n 1 124n 1 124.05n 0 128n 0 128.05n 1 146n 1
+             146.05n 0 148n 0 148.05n 1 154n 1 154.05n 0 164n 0 164.05n 1
+             168n 1 168.05n 0 184n 0 184.05n 1 192n 1 192.05n 0 206n 0
+             206.05n 1 212n 1 212.05n 0 214n 0 214.05n 1 222n 1 222.05n 0
+             232n 0 232.05n 1 238n 1 238.05n 0 248n 0 248.05n 1 250n 1
+             250.05n 0 252n 0 252.05n 1 258n 1 258.05n 0 266n 0 266.05n 1
+             270n 1 270.05n 0 282n 0 282.05n 1 286n 1 286.05n 0 288n 0
+             288.05n 1)
Vd   ud  0 PWL(0 0 42n 0 42.05n 1 72n 1 72.05n 0 78n 0 78.05n 1 86n 1 86.05n 0
+             90n 0 90.05n 1 92n 1 92.05n 0 112n 0 112.05n 1 126n 1 126.05n 0
+             130n 0 130.05n 1 132n 1 132.05n 0 136n 0 136.05n 1 138n 1
+             138.05n 0 144n 0 144.05n 1 150n 1 150.05n 0 156n 0 156.05n 1
+             160n 1 160.05n 0 172n 0 172.05n 1 176n 1 176.05n 0 196n 0
+             196.05n 1 204n 1 204.05n 0 216n 0 216.05n 1 224n 1 224.05n 0
+             226n 0 226.05n 1 240n 1 240.05n 0 242n 0 242.05n 1 244n 1
+             244.05n 0 254n 0 254.05n 1 260n 1 260.05n 0 264n 0 264.05n 1
+             272n 1 272.05n 0 276n 0 276.05n 1 278n 1 278.05n 0 284n 0
+             284.05n 1 290n 1 290.05n 0)
Ea   A   0 ua 0 {vdd}
Eb   B   0 ub 0 {vdd}
Ec   C   0 uc 0 {vdd}
Ed   D   0 ud 0 {vdd}

.control
tran 5p 292n
compose expected_z values 0 0 0 0 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+             1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1
+             1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0
+             1 1 1 0 0 0 1 1 1 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 1 1 1 0 0 0 0 0 0
+             0 1 1 1 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0
let supply = v(vdd)[0]
let errors = 0
let worst = 0
let step = 0
repeat 146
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
echo "th34w2_sequence_errors = $&errors"
let worst = worst * 100
echo "th34w2_worst_level_pct = $&worst"
.endc
.end
