// Self-checking testbench of the trim search around a behavioural replica and comparator.
`timescale 1ns/1ps

// BEHAVIOURAL REPLICA AND COMPARATOR
// The ramp ends at v_start + k / C1(code) after one window, C1 = C_FIXED + code x C_UNIT in shares of
// the array's centre value (sizing/size_trim_array.py). The taps are the bias ladder's (sizing/size_bias.py).
module replica_model (
    input  logic       clk,
    input  logic       rst_cyc,
    input  logic       dec_cyc,
    input  logic [4:0] code,
    output logic       cmp
);

    parameter real C_FIXED = 0.715;
    parameter real C_UNIT  = 0.0184;
    parameter real V_START = 7.0 / 23.5;     // reset tap
    parameter real V_REF   = 14.5 / 23.5;    // reference tap
    parameter real PERIOD  = 25.0;
    parameter real CLOCK_DELAY = 0.6;        // clk_d
    parameter real STROBE_DELAY = 4.0;       // latch fires after the strobe

    // nominal replica balances at code 16, design code 15.5 plus the half LSB of its R1 sizing
    real k = (V_REF - V_START) * (C_FIXED + 16.0 * C_UNIT);
    real reference;
    real charge;                             // share of one window integrated since the last reset
    real opened;
    logic window = 1'b0;

    function automatic real c1(input real position);
        return C_FIXED + position * C_UNIT;
    endfunction

    function automatic real ramp_end(input real position);
        return V_START + k / c1(position);
    endfunction

    // reference for a balance given in the equation's own codes
    task automatic set_balance(input real balance);
        reference = ramp_end(balance);
    endtask

    // The search keeps a trial bit while the ramp ends above the reference, so it must end on the highest
    // code that does, or on code 0. R1's half LSB is a share of the centre value, so it puts the design
    // balance half a code below the equation's only at code 15.5 (0.36 code at code 0, 0.64 at code 31),
    // and the expectation is taken from the equation rather than by rounding a design balance.
    function automatic int search_result();
        int result = 0;
        for (int position = 1; position < 32; position++)
            if (ramp_end(position) > reference)
                result = position;
        return result;
    endfunction

    initial begin
        cmp = 1'b0;
        charge = 0.0;
        reference = ramp_end(16.0);
    end

    // WINDOW FLIP-FLOP
    always @(negedge clk) begin
        if (window && !rst_cyc)
            charge = charge + ($realtime - opened) / PERIOD;
        if (!window && rst_cyc)
            opened = $realtime;
        window <= rst_cyc;
    end

    // RESET PHASE
    // high half of the reset cycle and low half of the decide cycle
    always @(clk or rst_cyc or dec_cyc)
        if ((clk && rst_cyc) || (!clk && dec_cyc))
            charge = 0.0;

    // STROBE
    // The strobe follows the delayed clock, so it sees the dec_cyc that this edge raised.
    real held_ramp;

    always @(posedge clk) begin
        #(CLOCK_DELAY);
        if (clk && dec_cyc) begin
            held_ramp = V_START + k * charge / c1(code);
            #(STROBE_DELAY) cmp = held_ramp > reference;
        end
    end

endmodule


// PHASE AND CODE CHECKER
// Samples the outputs at every rising edge, before the edge's own updates, and follows the sequence
// that the switch driver expects.
module controller_checker (
    input logic       clk,
    input logic       rst_n,
    input logic [4:0] code,
    input logic       cal_done,
    input logic       busy,
    input logic       rst_cyc,
    input logic       dec_cyc,
    input logic       cmp
);

    localparam int SETTLE_CYCLES = 8;
    localparam int LIMIT_CYCLES = 48;
    localparam int TRIALS = 5;
    localparam real PERIOD = 25.0;
    localparam int SHOWN = 40;     // failure messages printed, the rest only counted

    typedef enum {IDLE, SETTLE, TRIAL, DONE} state_t;

    int failures = 0;
    int failed_cases = 0;
    int failures_before;
    real balance;                  // equation's own codes
    int expected;
    real released;
    real done_at;
    real slowest = 0.0;            // longest release to cal_done, cycles
    state_t state = IDLE;
    int cycle;
    int settle;
    int trials;
    int step;
    int held;
    logic [4:0] trial_code;
    logic [4:0] last_code;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL balance %0.3f cycle %0d: %s", balance, cycle, what);
    endtask

    task automatic start(input real equation_balance, input int equation_code);
        balance = equation_balance;
        expected = equation_code;
        failures_before = failures;
    endtask

    task automatic finish(input int hold_cycles);
        if (state != DONE)
            fail("no cal_done");
        else if (held < hold_cycles)
            fail($sformatf("held %0d cycles after cal_done, %0d expected", held, hold_cycles));
        if (failures > failures_before)
            failed_cases++;
        state = IDLE;
    endtask

    always @(negedge rst_n) state = IDLE;

    always @(posedge rst_n) begin
        released = $realtime;
        state = SETTLE;
        cycle = 0;
        settle = 0;
        trials = 0;
        held = 0;
        if (code !== 5'd0 || cal_done !== 1'b0 || busy !== 1'b1 || rst_cyc !== 1'b0 || dec_cyc !== 1'b1)
            fail($sformatf("outputs at release code %b cal_done %b busy %b rst_cyc %b dec_cyc %b",
                           code, cal_done, busy, rst_cyc, dec_cyc));
    end

    always @(posedge clk) if (rst_n === 1'b1 && state != IDLE) begin
        cycle++;
        if (rst_cyc && dec_cyc)
            fail("rst_cyc and dec_cyc together");

        if (state == SETTLE) begin
            if (rst_cyc) begin
                if (settle != SETTLE_CYCLES)
                    fail($sformatf("bias settling %0d cycles, %0d expected", settle, SETTLE_CYCLES));
                state = TRIAL;
                step = 0;
                trials = 0;
                trial_code = 5'b10000;
            end else begin
                settle++;
                if (!dec_cyc) fail("dec_cyc low during bias settling");
                if (code !== 5'd0 || cal_done !== 1'b0 || busy !== 1'b1)
                    fail($sformatf("settling outputs code %b cal_done %b busy %b", code, cal_done, busy));
            end
        end

        // a trial starts on the sample that ends the settling
        if (state == TRIAL) begin
            if (code !== trial_code)
                fail($sformatf("trial %0d code %b, %b expected", trials + 1, code, trial_code));
            if (cal_done !== 1'b0 || busy !== 1'b1)
                fail($sformatf("trial %0d cal_done %b busy %b", trials + 1, cal_done, busy));
            if (rst_cyc !== (step == 0) || dec_cyc !== (step == 2))
                fail($sformatf("trial %0d cycle %0d rst_cyc %b dec_cyc %b", trials + 1, step, rst_cyc, dec_cyc));
            step++;
            if (step == 3) begin
                // the decision that this edge takes
                step = 0;
                trials++;
                if (!cmp)
                    trial_code = trial_code & ~(5'b10000 >> (trials - 1));
                if (trials < TRIALS)
                    trial_code = trial_code | (5'b10000 >> trials);
                else begin
                    state = DONE;
                    last_code = trial_code;
                    done_at = -1.0;
                end
            end
        end else if (state == DONE) begin
            if (done_at < 0.0) begin
                if (cal_done !== 1'b1 || busy !== 1'b0) begin
                    fail($sformatf("after five trials cal_done %b busy %b", cal_done, busy));
                    state = IDLE;
                end else begin
                    done_at = $realtime - PERIOD;
                    if ((done_at - released) / PERIOD > slowest)
                        slowest = (done_at - released) / PERIOD;
                    if (done_at - released > LIMIT_CYCLES * PERIOD)
                        fail($sformatf("cal_done %0.1f cycles after release", (done_at - released) / PERIOD));
                    if (code !== expected)
                        fail($sformatf("final code %0d, %0d expected", code, expected));
                end
            end else begin
                if (code !== last_code || cal_done !== 1'b1 || busy !== 1'b0 || rst_cyc !== 1'b0 || dec_cyc !== 1'b0)
                    fail($sformatf("after cal_done code %b cal_done %b busy %b rst_cyc %b dec_cyc %b",
                                   code, cal_done, busy, rst_cyc, dec_cyc));
                held++;
            end
        end
    end

endmodule


module cal_controller_tb;

    localparam real PERIOD = 25.0;
    localparam int HOLD_CYCLES = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp, replica_cmp;
    logic [4:0] code;
    logic cal_done, busy, rst_cyc, dec_cyc;
    logic disturb = 1'b0;
    logic chatter = 1'b0;
    int cases = 0;

    always #(PERIOD / 2) clk = ~clk;

    // The comparator is off after cal_done and its output is undefined, so it toggles every cycle
    // through the hold to show that the code no longer follows it.
    always @(negedge clk) chatter <= ~chatter;
    assign cmp = disturb ? chatter : replica_cmp;

    cal_controller dut (.*);
    replica_model replica (.clk, .rst_cyc, .dec_cyc, .code, .cmp(replica_cmp));
    controller_checker monitor (.*);

    // one search from a release at the given time after a rising edge
    task automatic search(input real balance, input real phase);
        rst_n = 1'b0;
        replica.set_balance(balance);
        monitor.start(balance, replica.search_result());
        @(posedge clk);
        #(PERIOD + phase) rst_n = 1'b1;
        repeat (60) @(posedge clk);
        disturb = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1 monitor.finish(HOLD_CYCLES);
        disturb = 1'b0;
        cases++;
    endtask

    // BALANCES
    // Every decision boundary of the search lies on a whole code of the equation, and is taken 0.02 codes
    // to each side, with centres and points beyond either end of the range.
    // release after a rising edge, ns
    function automatic real phase(input int index);
        case (index)
            0: return 0.5;
            1: return 6.25;
            2: return 12.5;
            3: return 18.75;
            default: return 24.5;
        endcase
    endfunction

    initial begin
        #3;
        for (int p = 0; p < 5; p++) begin
            search(-3.0, phase(p));
            search(-0.5, phase(p));
            for (int n = 0; n <= 32; n++) begin
                search(n - 0.02, phase(p));
                search(n + 0.02, phase(p));
                search(n + 0.5, phase(p));
            end
            search(35.0, phase(p));
        end
        $display("cases = %0d", cases);
        $display("failures = %0d", monitor.failures);
        $display("failed_cases = %0d", monitor.failed_cases);
        $display("done_cycles = %0.2f", monitor.slowest);
        $finish(0);
    end

endmodule
