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
    localparam logic [2:0] TRIAL_LAST = 3'd7;
    localparam logic [2:0] TRIAL_FIRST_VOTED = 3'd4;

    // Trial lengths in clock periods, 108 in all
    // The first trial is also the wait for the filters after power-up. Trials 1 to 3
    // follow the larger steps, whose settling error the redundant steps absorb. The
    // low-pass overshoots by about 5 % at the slow corner and is back within 2.5 % only
    // 11 periods after a step, so the voted trials after the 4-code steps wait longest.
    function automatic logic [4:0] trial_length(input logic [2:0] trial);
        case (trial)
            3'd0:    trial_length = 5'd14;
            3'd1:    trial_length = 5'd12;
            3'd2:    trial_length = 5'd8;
            3'd3:    trial_length = 5'd6;
            3'd4:    trial_length = 5'd19;
            3'd5:    trial_length = 5'd19;
            3'd6:    trial_length = 5'd17;
            default: trial_length = 5'd13;
        endcase
    endfunction

    // Code step after each trial
    // Steps of 32, 16, 8, 4, 4, 2 and 1 sum to 67, so a wrong decision of trials 0 to 3
    // within 4 codes of its threshold is still undone. The last trial keeps its code or
    // drops one.
    function automatic logic [5:0] trial_step(input logic [2:0] trial);
        case (trial)
            3'd0:    trial_step = 6'd32;
            3'd1:    trial_step = 6'd16;
            3'd2:    trial_step = 6'd8;
            3'd3:    trial_step = 6'd4;
            3'd4:    trial_step = 6'd4;
            3'd5:    trial_step = 6'd2;
            default: trial_step = 6'd1;
        endcase
    endfunction

    logic [1:0] enable_sync;
    logic       enable_seen;
    logic       busy;
    logic [2:0] trial;
    logic [4:0] count;
    logic [2:0] votes;

    wire start = enable_sync[1] & ~enable_seen;
    wire [4:0] last = trial_length(trial) - 5'd1;
    wire voted = trial >= TRIAL_FIRST_VOTED;

    // Strobe one period before the decision; voted trials strobe five times, every other period
    wire [4:0] remaining = last - count;
    wire strobe_now = voted ? (remaining != 5'd0 && remaining <= 5'd9 && remaining[0] == 1'b1)
                            : (remaining == 5'd1);

    // Decide on the last strobe, which is still high
    wire [2:0] votes_final = votes + {2'b00, cmp & strobe};
    wire decision = voted ? votes_final >= 3'd3 : cmp;

    // Step the code and clamp it at both ends
    wire [5:0] step_up = (trial == TRIAL_LAST) ? 6'd0 : trial_step(trial);
    wire [5:0] step_down = trial_step(trial);
    wire [7:0] raised = {1'b0, code} + {2'b00, step_up};
    wire [7:0] lowered = {1'b0, code} - {2'b00, step_down};
    wire [6:0] code_next = decision ? (raised[7] ? 7'd127 : raised[6:0])
                                    : (lowered[7] ? 7'd0 : lowered[6:0]);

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
            code   <= CODE_MID;
            half   <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
            busy   <= 1'b0;
            trial  <= 3'd0;
            count  <= 5'd0;
            votes  <= 3'd0;
        end else if (start) begin
            code   <= CODE_MID;
            half   <= 1'b1;
            strobe <= 1'b0;
            done   <= 1'b0;
            busy   <= 1'b1;
            trial  <= 3'd0;
            count  <= 5'd0;
            votes  <= 3'd0;
        end else if (busy) begin
            strobe <= strobe_now;

            // Count comparator votes one period after each strobe
            if (strobe) votes <= votes_final;

            if (count == last) begin
                count <= 5'd0;
                votes <= 3'd0;
                code  <= code_next;

                if (trial == TRIAL_LAST) begin
                    busy <= 1'b0;
                    half <= 1'b0;
                    done <= 1'b1;
                end else begin
                    trial <= trial + 3'd1;
                end
            end else begin
                count <= count + 5'd1;
            end
        end
    end

endmodule
