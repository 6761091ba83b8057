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

    typedef enum {IDLE, SETTLE, TRIAL, DONE} state_t;

    int failures = 0;
    real balance;                  // equation's own codes
    int expected;
    real released;
    real done_at;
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
        $display("FAIL balance %0.3f cycle %0d: %s", balance, cycle, what);
    endtask

    // nearest code to the design balance, half an LSB below the equation's
    task automatic start(input real equation_balance);
        balance = equation_balance;
        expected = equation_balance < 0.0 ? 0 : equation_balance >= 31.0 ? 31 : $rtoi(equation_balance);
    endtask

    task automatic finish(input int hold_cycles);
        if (state != DONE)
            fail("no cal_done");
        else if (held < hold_cycles)
            fail($sformatf("held %0d cycles after cal_done, %0d expected", held, hold_cycles));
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
                    if (done_at - released > LIMIT_CYCLES * PERIOD)
                        fail($sformatf("cal_done %0.1f cycles after release", (done_at - released) / PERIOD));
                    if (code !== expected)
                        fail($sformatf("final code %0d, nearest %0d", code, expected));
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
    logic cmp;
    logic [4:0] code;
    logic cal_done, busy, rst_cyc, dec_cyc;
    int cases = 0;

    always #(PERIOD / 2) clk = ~clk;

    cal_controller dut (.*);
    replica_model replica (.*);
    controller_checker monitor (.*);

    // one search from a release at the given time after a rising edge
    task automatic search(input real balance, input real phase);
        rst_n = 1'b0;
        replica.set_balance(balance);
        monitor.start(balance);
        @(posedge clk);
        #(PERIOD + phase) rst_n = 1'b1;
        repeat (60 + HOLD_CYCLES) @(posedge clk);
        #1 monitor.finish(HOLD_CYCLES);
        cases++;
    endtask

    // BALANCES
    // Each half-LSB boundary of the design balance lies on a whole code of the equation, and is taken
    // 0.02 codes to each side, with centres and points beyond either end of the range.
    real phases[5] = '{0.5, 6.25, 12.5, 18.75, 24.5};   // release after a rising edge, ns

    initial begin
        #3;
        foreach (phases[p]) begin
            search(-3.0, phases[p]);
            search(-0.02, phases[p]);
            for (int n = 0; n <= 32; n++) begin
                search(n - 0.02, phases[p]);
                search(n + 0.02, phases[p]);
                search(n + 0.5, phases[p]);
            end
            search(35.0, phases[p]);
        end
        $display("cases = %0d", cases);
        $display("failures = %0d", monitor.failures);
        $finish(0);
    end

endmodule
