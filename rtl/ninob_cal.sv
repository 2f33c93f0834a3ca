module ninob_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cal,
    output logic       strobe,
    output logic       done
);

    localparam logic [6:0] RESET_CODE      = 7'b1000000;
    localparam logic [6:0] WAIT_CYCLES     = 7'd100;
    localparam logic [6:0] CLOSED_CYCLES   = 7'd5;
    localparam logic [6:0] DECISION_CYCLES = 7'd13;
    localparam logic [6:0] SETTLE_CYCLES   = 7'd10;

    typedef enum logic [1:0] {WAIT, SEARCH, SETTLE, FINISHED} state_type;

    logic [1:0] reset_sync;
    logic       run_n;
    state_type  state;
    logic [6:0] count;
    logic [2:0] position;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // search sequence
    // cmp is taken at the edge that ends the strobe cycle, which also sets the next trial bit
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state    <= WAIT;
            count    <= '0;
            position <= 3'd6;
            trim     <= RESET_CODE;
            cal      <= 1'b0;
            strobe   <= 1'b0;
            done     <= 1'b0;
        end else begin
            count <= count + 7'd1;
            case (state)
                WAIT: begin
                    if (count == WAIT_CYCLES - 7'd1) begin
                        state <= SEARCH;
                        count <= '0;
                    end
                end

                SEARCH: begin
                    if (count == CLOSED_CYCLES - 7'd1) cal <= 1'b1;
                    if (count == DECISION_CYCLES - 7'd2) strobe <= 1'b1;
                    if (count == DECISION_CYCLES - 7'd1) begin
                        count          <= '0;
                        cal            <= 1'b0;
                        strobe         <= 1'b0;
                        trim[position] <= !cmp;
                        if (position == 3'd0) begin
                            state <= SETTLE;
                        end else begin
                            position              <= position - 3'd1;
                            trim[position - 3'd1] <= 1'b1;
                        end
                    end
                end

                SETTLE: begin
                    if (count == SETTLE_CYCLES - 7'd1) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end
                end

                FINISHED: count <= count;

                default: state <= WAIT;
            endcase
        end
    end

endmodule
