// Reset test of the trim search, from clock start-up to a reset in the middle of a search.
`timescale 1ns/1ps

module cal_controller_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int HOLD_CYCLES = 20;
    localparam int SHOWN = 40;    // messages printed, the rest only counted

    logic clk;                    // x until the oscillator starts
    logic rst_n;
    logic cmp, replica_cmp;
    logic [4:0] code;
    logic cal_done, busy, rst_cyc, dec_cyc;
    logic running = 1'b0;
    logic strobed = 1'b0;
    logic watching = 1'b0;
    int unknowns = 0;
    int wrong = 0;
    int checks = 0;
    int cases = 0;

    always begin
        wait (running);
        #(PERIOD / 2) clk = ~clk;
    end

    // The latch holds no decision until its first strobe, so cmp stays unknown until then.
    always @(posedge clk) if (dec_cyc === 1'b1 && !strobed) #5 strobed = 1'b1;
    assign cmp = strobed ? replica_cmp : 1'bx;

    cal_controller dut (.*);
    replica_model replica (.clk, .rst_cyc, .dec_cyc, .code, .cmp(replica_cmp));
    controller_checker monitor (.*);

    // CHECKS
    task automatic unknown(input string where, input string output_name, input logic [4:0] value);
        unknowns++;
        if (unknowns + wrong <= SHOWN)
            $display("UNKNOWN %s: %s %b", where, output_name, value);
    endtask

    task automatic check_known(input string where);
        checks++;
        if ($isunknown(code))     unknown(where, "code", code);
        if ($isunknown(cal_done)) unknown(where, "cal_done", cal_done);
        if ($isunknown(busy))     unknown(where, "busy", busy);
        if ($isunknown(rst_cyc))  unknown(where, "rst_cyc", rst_cyc);
        if ($isunknown(dec_cyc))  unknown(where, "dec_cyc", dec_cyc);
    endtask

    task automatic check_reset(input string where);
        check_known(where);
        if (code !== 5'd0 || cal_done !== 1'b0 || busy !== 1'b1 || rst_cyc !== 1'b0 || dec_cyc !== 1'b1) begin
            wrong++;
            if (unknowns + wrong <= SHOWN)
                $display("WRONG %s: code %b cal_done %b busy %b rst_cyc %b dec_cyc %b",
                         where, code, cal_done, busy, rst_cyc, dec_cyc);
        end
    endtask

    // Every output is watched at both clock edges from the first reset on.
    always @(clk) if (watching) #1 check_known($sformatf("at %0.1f ns", $realtime));

    // one search, interrupted after the given number of cycles and phase, then run to the end
    task automatic interrupted(input real balance, input int cycles, input real phase);
        rst_n = 1'b0;
        replica.set_balance(balance);
        monitor.start(balance, replica.search_result());
        repeat (3) @(posedge clk);
        #(phase) rst_n = 1'b1;
        repeat (cycles) @(posedge clk);
        #(phase) rst_n = 1'b0;
        #1 check_reset($sformatf("reset %0d cycles into a search, %0.1f ns after the edge", cycles, phase));
        repeat (2) @(posedge clk);
        #1 check_reset($sformatf("two edges into the reset after %0d cycles", cycles));
        #(PERIOD - 1.0 - 0.5) rst_n = 1'b1;
        repeat (60 + HOLD_CYCLES) @(posedge clk);
        #1 monitor.finish(HOLD_CYCLES);
        cases++;
    endtask

    initial begin
        // CLOCK START-UP
        // The clock is not toggling yet and rst_n is driven from x to 0 just after time zero.
        #0.1 rst_n = 1'b0;
        watching = 1'b1;
        #0.9 check_reset("1 ns after rst_n, clock unknown");
        #49 check_reset("50 ns, clock unknown");
        #50 clk = 1'b0;
        #1 check_reset("clock stopped low");
        #49 running = 1'b1;

        // RESET WITH THE CLOCK RUNNING
        replica.set_balance(12.3);
        monitor.start(12.3, replica.search_result());
        repeat (4) begin
            @(posedge clk);
            #1 check_reset("rising edge in reset");
            @(negedge clk);
            #1 check_reset("falling edge in reset");
        end
        #3 rst_n = 1'b1;
        repeat (60 + HOLD_CYCLES) @(posedge clk);
        #1 monitor.finish(HOLD_CYCLES);
        cases++;

        // RESET IN THE MIDDLE OF A SEARCH
        // 0.5, 12.5 and 24.5 ns after a rising edge
        for (int p = 0; p < 3; p++)
            for (int cycles = 0; cycles <= 25; cycles++)
                interrupted(3.7 + 1.1 * cycles, cycles, 0.5 + 12.0 * p);

        $display("cases = %0d", cases);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", wrong + monitor.failures);
        $finish(0);
    end

endmodule
