// SNICA offset calibration

`timescale 1ns / 1ps

module snica_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done
);

    localparam logic [6:0] CODE_MID = 7'd64;

    // Trial lengths in clock periods, bit 6 first
    function automatic logic [4:0] trial_length(input logic [2:0] bit_index);
        case (bit_index)
            3'd6, 3'd5, 3'd4: trial_length = 5'd16;
            3'd3, 3'd2:       trial_length = 5'd12;
            default:          trial_length = 5'd18;
        endcase
    endfunction

    logic [1:0] enable_sync;
    logic       enable_seen;
    logic       busy;
    logic [2:0] bit_index;
    logic [4:0] count;
    logic [2:0] votes;
    logic [2:0] strobes;

    wire start = enable_sync[1] & ~enable_seen;
    wire [4:0] last = trial_length(bit_index) - 5'd1;
    wire voted = (bit_index < 3'd2);

    // Strobe one period before the decision; voted bits strobe five times, every other period
    wire strobe_now = voted ? (count >= 5'd8 && count[0] == 1'b0 && count < 5'd17)
                            : (count == last - 5'd1);

    // Synchronise enable and find its rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            enable_seen <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            enable_seen <= enable_sync[1];
        end
    end

    // Run the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= CODE_MID;
            half      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            busy      <= 1'b0;
            bit_index <= 3'd6;
            count     <= 5'd0;
            votes     <= 3'd0;
            strobes   <= 3'd0;
        end else if (start) begin
            code      <= CODE_MID;
            half      <= 1'b1;
            strobe    <= 1'b0;
            done      <= 1'b0;
            busy      <= 1'b1;
            bit_index <= 3'd6;
            count     <= 5'd0;
            votes     <= 3'd0;
            strobes   <= 3'd0;
        end else if (busy) begin
            strobe <= strobe_now;

            // Count comparator votes one period after each strobe
            if (strobe) begin
                votes   <= votes + {2'b00, cmp};
                strobes <= strobes + 3'd1;
            end

            if (count == last) begin
                count   <= 5'd0;
                votes   <= 3'd0;
                strobes <= 3'd0;

                // Keep the trial bit while the output still reads high
                if (voted) begin
                    code[bit_index] <= (votes + {2'b00, cmp & strobe}) >= 3'd3;
                end else begin
                    code[bit_index] <= cmp;
                end

                if (bit_index == 3'd0) begin
                    busy <= 1'b0;
                    half <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end else begin
                count <= count + 5'd1;
            end
        end
    end

endmodule
