`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int WAIT_CYCLES = 24,
    parameter int HOLD_CYCLES = 2,
    parameter int RELEASE_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cal_en,
    output logic       strobe,
    output logic       settle,
    output logic       done
);

    typedef enum logic [2:0] {
        WAIT,
        TRIAL,
        DECIDE,
        HOLD,
        RELEASE,
        DONE
    } state_t;

    state_t state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [5:0] result;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            count <= '0;
            bit_index <= 3'd5;
            result <= '0;
            code <= '0;
            cal_en <= 1'b0;
            strobe <= 1'b0;
            settle <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    cal_en <= 1'b1;
                    settle <= 1'b1;
                    if (count == WAIT_CYCLES - 1) begin
                        count <= '0;
                        code <= 6'b100000;
                        state <= TRIAL;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // trial bit already on the replica, strobe through this cycle
                TRIAL: begin
                    strobe <= 1'b1;
                    state <= DECIDE;
                end

                // cmp is sampled at the edge that ends the strobe cycle
                DECIDE: begin
                    strobe <= 1'b0;
                    if (cmp) result[bit_index] <= 1'b1;
                    if (bit_index == 3'd0) begin
                        code <= result | (cmp ? 6'b000001 : 6'b000000);
                        state <= HOLD;
                    end else begin
                        code <= result | (cmp ? (6'b1 << bit_index) : 6'b0) | (6'b1 << (bit_index - 1'b1));
                        bit_index <= bit_index - 1'b1;
                        state <= TRIAL;
                    end
                end

                HOLD: begin
                    if (count == HOLD_CYCLES - 1) begin
                        count <= '0;
                        cal_en <= 1'b0;
                        state <= RELEASE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                RELEASE: begin
                    if (count == RELEASE_CYCLES - 1) begin
                        count <= '0;
                        settle <= 1'b0;
                        done <= 1'b1;
                        state <= DONE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

endmodule
