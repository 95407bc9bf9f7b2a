// =============================================================================
// every_tb.v : DATA and NULL waves through the every module
// =============================================================================

`timescale 1ns / 1ps

module every_tb;

    localparam integer WAVES   = 24;    // orders of four inputs
    localparam integer SETTLE  = 5;     // ns between input edges
    localparam integer TIMEOUT = 200;   // ns allowed for one handshake
    localparam integer STALL   = 100;   // ns the receiver holds a wave

    reg  [3:0] inputs;                  // {d, c, b, a}
    reg        ki;
    wire       ab, cd, ko;

    integer checks, failures;
    integer sent, received, ab_rises, cd_rises;
    integer wave;
    reg     stall;

    every dut (
        .a  (inputs[0]),
        .b  (inputs[1]),
        .c  (inputs[2]),
        .d  (inputs[3]),
        .ki (ki),
        .ab (ab),
        .cd (cd),
        .ko (ko)
    );

    // ---- checking ----------------------------------------------------------
    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %t: %0s", $realtime, what);
        end
    endtask

    // Polls in 1 ns steps, so a missing acknowledge ends as a failed check.
    task automatic await_ko(input bit level, input string what);
        integer waited;
        waited = 0;
        while (ko !== level && waited < TIMEOUT) begin
            #1 waited = waited + 1;
        end
        check(ko === level, what);
    endtask

    // ---- input orders ------------------------------------------------------
    // Input that changes at position step in the k-th of the 24 orders.
    function automatic integer order(input integer k, input integer step);
        integer pool[0:3];
        integer radix[0:3];
        integer i, j, pick, rest;
        pool = '{0, 1, 2, 3};
        radix = '{6, 2, 1, 1};
        rest = k;
        for (i = 0; i <= step; i = i + 1) begin
            pick = rest / radix[i];
            rest = rest % radix[i];
            order = pool[pick];
            for (j = pick; j < 3 - i; j = j + 1)
                pool[j] = pool[j + 1];
        end
    endfunction

    // Changes the inputs one at a time in the k-th order. The acknowledge must
    // not move until the last of them has changed.
    task automatic apply(input integer k, input bit level);
        integer step;
        for (step = 0; step < 4; step = step + 1) begin
            #SETTLE inputs[order(k, step)] = level;
            if (step == 3 && level)
                sent = sent + 1;
            if (step < 3) begin
                #SETTLE;
                check(ko === level, $sformatf("ko stays %0b with %0d of 4 inputs %0s",
                      level, step + 1, level ? "DATA" : "NULL"));
            end
        end
    endtask

    task automatic send(input integer k, input bit level);
        apply(k, level);
        await_ko(!level, $sformatf("ko acknowledges the %0s wave in order %0d",
                 level ? "DATA" : "NULL", k));
    endtask

    // ---- receiver ----------------------------------------------------------
    always @(posedge ab) ab_rises = ab_rises + 1;
    always @(posedge cd) cd_rises = cd_rises + 1;

    always begin
        wait (ab === 1'b1 && cd === 1'b1);
        received = received + 1;
        check(received <= sent, "no output wave ahead of the inputs");
        wait (!stall);
        #SETTLE ki = 1'b0;
        wait (ab === 1'b0 && cd === 1'b0);
        #SETTLE ki = 1'b1;
    end

    // ---- stimulus ----------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);
        checks   = 0;
        failures = 0;
        sent     = 0;
        received = 0;
        ab_rises = 0;
        cd_rises = 0;
        stall    = 1'b0;
        inputs   = 4'b0000;
        ki       = 1'b0;

        // The gates have no reset. Every net is held low for one step so that
        // each TH22 sees both inputs low and clears, as a reset would.
        force dut.a_held      = 1'b0;
        force dut.b_held      = 1'b0;
        force dut.c_held      = 1'b0;
        force dut.d_held      = 1'b0;
        force dut.ab_join     = 1'b0;
        force dut.cd_join     = 1'b0;
        force dut.first_done  = 1'b0;
        force dut.second_done = 1'b0;
        force dut.second_ko   = 1'b0;
        force dut.ab          = 1'b0;
        force dut.cd          = 1'b0;
        force dut.ko          = 1'b0;
        #SETTLE;
        release dut.a_held;
        release dut.b_held;
        release dut.c_held;
        release dut.d_held;
        release dut.ab_join;
        release dut.cd_join;
        release dut.first_done;
        release dut.second_done;
        release dut.second_ko;
        release dut.ab;
        release dut.cd;
        release dut.ko;
        #SETTLE ki = 1'b1;
        #SETTLE;
        check(ko === 1'b1 && ab === 1'b0 && cd === 1'b0, "the cleared pipeline holds NULL");

        // ---- every order, flowing ------------------------------------------
        for (wave = 0; wave < WAVES; wave = wave + 1) begin
            send(wave, 1'b1);
            send(WAVES - 1 - wave, 1'b0);
        end

        // ---- stalled receiver ----------------------------------------------
        // One wave waits at the outputs and the NULL behind it fills the first
        // stage, so the next DATA wave must not be acknowledged.
        stall = 1'b1;
        send(5, 1'b1);
        send(17, 1'b0);
        apply(11, 1'b1);
        #STALL;
        check(ko === 1'b1, "a full pipeline refuses the next DATA wave");
        stall = 1'b0;
        await_ko(1'b0, "the held DATA wave is acknowledged once the receiver acknowledges");
        send(3, 1'b0);

        // ---- drained -------------------------------------------------------
        #TIMEOUT;
        check(ab === 1'b0 && cd === 1'b0 && ko === 1'b1, "the pipeline drains to NULL");
        check(received == sent, $sformatf("%0d waves received of %0d sent", received, sent));
        check(ab_rises == sent && cd_rises == sent,
              $sformatf("ab rose %0d and cd %0d times for %0d waves", ab_rises, cd_rises, sent));

        $display("every_tb: %0d waves, %0d checks, %0d failed", sent, checks, failures);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end
        $display("FAIL");
        $fatal(1, "every_tb failed");
    end

endmodule
