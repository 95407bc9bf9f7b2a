// =============================================================================
// every.v : NCL join pipeline built of every row cell
// =============================================================================

// Four dataless NCL inputs (a, b, c, d) enter a register stage, are joined in
// pairs, and leave through a second register stage as the tokens ab and cd.
// DATA is 1 and NULL is 0 on every signal. Each register is a TH22 gated by the
// acknowledge of the stage after it, and each stage's completion is a TH22
// tree inverted by fu_inv_1, so ki and ko are high to request DATA and low to
// request NULL. The joins double as the first level of the first completion
// tree. The signals are 1-of-1 rather than dual-rail because detecting a
// 1-of-2 code needs an OR (TH12), which no drawn cell provides yet.
//
// The gates have no reset, so the pipeline powers up in an unknown state.

module every (
    input  a,
    input  b,
    input  c,
    input  d,
    input  ki,
    output ab,
    output cd,
    output ko
);

    wire a_held, b_held, c_held, d_held;
    wire ab_join, cd_join;
    wire first_done, second_done, second_ko;

    // ---- first stage -------------------------------------------------------
    fu_th22_1 hold_a (.A(a), .B(second_ko), .Z(a_held));
    fu_th22_1 hold_b (.A(b), .B(second_ko), .Z(b_held));
    fu_th22_1 hold_c (.A(c), .B(second_ko), .Z(c_held));
    fu_th22_1 hold_d (.A(d), .B(second_ko), .Z(d_held));

    // ---- joins and first completion ----------------------------------------
    fu_th22_1 join_ab    (.A(a_held),  .B(b_held),  .Z(ab_join));
    fu_th22_1 join_cd    (.A(c_held),  .B(d_held),  .Z(cd_join));
    fu_th22_1 done_first (.A(ab_join), .B(cd_join), .Z(first_done));
    fu_inv_1  ack_first  (.A(first_done), .Y(ko));

    // ---- second stage ------------------------------------------------------
    fu_th22_1 hold_ab     (.A(ab_join), .B(ki), .Z(ab));
    fu_th22_1 hold_cd     (.A(cd_join), .B(ki), .Z(cd));
    fu_th22_1 done_second (.A(ab),      .B(cd), .Z(second_done));
    fu_inv_1  ack_second  (.A(second_done), .Y(second_ko));

endmodule
