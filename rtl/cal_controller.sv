// Successive-approximation search of the trim code on the replica integrator.
`timescale 1ns/1ps

module cal_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       busy,
    output logic       rst_cyc,
    output logic       int_cyc
);

    localparam int WAIT_CYCLES = 8;
    localparam int BITS = 5;

    logic [3:0] wait_count;
    logic [4:0] trial;       // one-hot bit under test, zero while waiting
    logic       searching;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            trial      <= '0;
            searching  <= 1'b0;
            code       <= '0;
            cal_done   <= 1'b0;
            busy       <= 1'b1;
            rst_cyc    <= 1'b0;
            int_cyc    <= 1'b0;
        end else if (!searching && !cal_done) begin
            // BIAS SETTLING
            wait_count <= wait_count + 4'd1;
            if (wait_count == WAIT_CYCLES - 1) begin
                searching <= 1'b1;
                trial     <= 5'b10000;
                code      <= 5'b10000;
                rst_cyc   <= 1'b1;
            end
        end else if (searching) begin
            if (rst_cyc) begin
                // INTEGRATE
                rst_cyc <= 1'b0;
                int_cyc <= 1'b1;
            end else begin
                // DECIDE, THEN RESET WITH THE NEXT TRIAL
                // cmp is high when the ramp ended above the reference, and the trial bit is kept.
                int_cyc <= 1'b0;
                trial   <= trial >> 1;
                code    <= (cmp ? code : code & ~trial) | (trial >> 1);
                if (trial[0]) begin
                    searching <= 1'b0;
                    cal_done  <= 1'b1;
                    busy      <= 1'b0;
                end else begin
                    rst_cyc <= 1'b1;
                end
            end
        end
    end

endmodule
