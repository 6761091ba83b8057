// Successive-approximation search of the trim code on the swapped replica integrator.
`timescale 1ns/1ps

module cal_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       busy,
    output logic       rst_cyc,
    output logic       dec_cyc
);

    localparam int WAIT_CYCLES = 8;

    // Cycles of one trial. The switch driver opens the integration window on the falling edge of the
    // reset cycle and closes it one period later, so the window cycle needs no output of its own.
    typedef enum logic [1:0] {
        RESET  = 2'd0,
        WINDOW = 2'd1,
        DECIDE = 2'd2
    } step_t;

    logic [3:0] wait_count;
    logic [4:0] trial;       // one-hot bit under test, zero while waiting
    logic       searching;
    step_t      step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            trial      <= '0;
            searching  <= 1'b0;
            step       <= RESET;
            code       <= '0;
            cal_done   <= 1'b0;
            busy       <= 1'b1;
            rst_cyc    <= 1'b0;
            dec_cyc    <= 1'b1;
        end else if (!searching && !cal_done) begin
            // BIAS SETTLING
            // dec_cyc holds the ramp at the reset tap meanwhile, so the first trial starts from it.
            wait_count <= wait_count + 4'd1;
            if (wait_count == WAIT_CYCLES - 1) begin
                searching <= 1'b1;
                trial     <= 5'b10000;
                code      <= 5'b10000;
                step      <= RESET;
                rst_cyc   <= 1'b1;
                dec_cyc   <= 1'b0;
            end
        end else if (searching) begin
            case (step)
                RESET: begin
                    rst_cyc <= 1'b0;
                    step    <= WINDOW;
                end
                WINDOW: begin
                    dec_cyc <= 1'b1;
                    step    <= DECIDE;
                end
                default: begin
                    // DECIDE, THEN RESET WITH THE NEXT TRIAL
                    // cmp is high when the ramp ended above the reference, and the trial bit is kept.
                    dec_cyc <= 1'b0;
                    trial   <= trial >> 1;
                    code    <= (cmp ? code : code & ~trial) | (trial >> 1);
                    step    <= RESET;
                    if (trial[0]) begin
                        searching <= 1'b0;
                        cal_done  <= 1'b1;
                        busy      <= 1'b0;
                    end else begin
                        rst_cyc <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
