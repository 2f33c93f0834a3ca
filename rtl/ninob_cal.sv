module ninob_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       idle,
    input  logic [3:0] interval,
    input  logic       load,
    input  logic [6:0] load_code,
    output logic [6:0] trim,
    output logic [6:0] code,
    output logic       limit,
    output logic       cal,
    output logic       strobe,
    output logic       done
);

    localparam logic [6:0] RESET_CODE      = 7'b1000000;
    localparam logic [6:0] WAIT_CYCLES     = 7'd100;
    localparam logic [6:0] CLOSED_CYCLES   = 7'd5;
    localparam logic [6:0] DECISION_CYCLES = 7'd13;
    localparam logic [6:0] SETTLE_CYCLES   = 7'd10;
    localparam logic [6:0] WINDOW_BELOW    = 7'd4;
    localparam logic [6:0] WINDOW_TOP      = 7'd120;

    typedef enum logic [1:0] {WAIT, SEARCH, SETTLE, FINISHED} state_type;

    logic [1:0]  reset_sync;
    logic        run_n;
    state_type   state;
    logic [6:0]  count;
    logic [2:0]  position;
    logic [6:0]  approximation;
    logic [6:0]  decided;
    logic [6:0]  result;
    logic        window;
    logic        window_edge;
    logic        recalibrating;
    logic        loaded;
    logic [22:0] timer;
    logic        expired;
    logic [6:0]  window_base;
    logic [6:0]  base;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // trial bit taken from the latch; the result of a search that ends here
    always_comb begin
        decided = approximation;
        decided[position] = !cmp;
        result = base + decided;
    end

    // a window result at an edge that is not the end of the trim range may hide a better code outside
    assign window_edge = (decided[2:0] == 3'd0 && base != 7'd0) || (decided[2:0] == 3'd7 && base != WINDOW_TOP);

    // code holds still through a window, so the window's base follows from it
    assign window_base = code < WINDOW_BELOW ? 7'd0 : (code > WINDOW_TOP + WINDOW_BELOW ? WINDOW_TOP : code - WINDOW_BELOW);
    assign base = window ? window_base : 7'd0;

    assign limit = code == 7'd0 || code == 7'd127;

    assign expired = (timer >> ({1'b0, interval} + 5'd7)) != 23'd0;

    // search sequence
    // cmp is taken at the edge that ends the strobe cycle, which also sets the next trial bit
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state         <= WAIT;
            count         <= '0;
            position      <= 3'd6;
            approximation <= RESET_CODE;
            trim          <= RESET_CODE;
            code          <= RESET_CODE;
            window        <= 1'b0;
            recalibrating <= 1'b0;
            loaded        <= 1'b0;
            timer         <= '0;
            cal           <= 1'b0;
            strobe        <= 1'b0;
            done          <= 1'b0;
        end else begin
            count <= count + 7'd1;

            // period timer, counted from the edge that raises done
            if (state != FINISHED) timer <= 23'd1;
            else if (!expired)     timer <= timer + 23'd1;

            if (load) begin
                trim          <= load_code;
                code          <= load_code;
                cal           <= 1'b0;
                strobe        <= 1'b0;
                done          <= 1'b0;
                recalibrating <= 1'b0;
                window        <= 1'b0;
                if (state == WAIT) begin
                    loaded <= 1'b1;
                    if (count == WAIT_CYCLES - 7'd1) begin
                        state <= SETTLE;
                        count <= '0;
                    end
                end else begin
                    state <= SETTLE;
                    count <= '0;
                end
            end else if (recalibrating && !idle) begin
                // abort: the loop closes on the last good code at once, and done waits for the settling count
                state         <= SETTLE;
                count         <= '0;
                trim          <= code;
                window        <= 1'b0;
                cal           <= 1'b0;
                strobe        <= 1'b0;
                recalibrating <= 1'b0;
            end else begin
                case (state)
                    WAIT: begin
                        if (count == WAIT_CYCLES - 7'd1) begin
                            if (loaded) state <= SETTLE;
                            else        state <= SEARCH;
                            count <= '0;
                        end
                    end

                    SEARCH: begin
                        if (count == CLOSED_CYCLES - 7'd1) cal <= 1'b1;
                        if (count == DECISION_CYCLES - 7'd2) strobe <= 1'b1;
                        if (count == DECISION_CYCLES - 7'd1) begin
                            count  <= '0;
                            cal    <= 1'b0;
                            strobe <= 1'b0;
                            if (position != 3'd0) begin
                                position                       <= position - 3'd1;
                                approximation                  <= decided;
                                approximation[position - 3'd1] <= 1'b1;
                                trim                           <= base + (decided | (7'd1 << (position - 3'd1)));
                            end else if (window && window_edge) begin
                                // the best code lies at or beyond the edge, so the edge code is kept and the full search follows
                                code          <= result;
                                window        <= 1'b0;
                                position      <= 3'd6;
                                approximation <= RESET_CODE;
                                trim          <= RESET_CODE;
                            end else begin
                                state  <= SETTLE;
                                window <= 1'b0;
                                trim   <= result;
                                code   <= result;
                            end
                        end
                    end

                    SETTLE: begin
                        if (count == SETTLE_CYCLES - 7'd1) begin
                            state         <= FINISHED;
                            done          <= 1'b1;
                            recalibrating <= 1'b0;
                        end
                    end

                    FINISHED: begin
                        count <= count;
                        if (expired && idle) begin
                            // re-calibration in a window of eight codes whose first trial is the good code
                            state         <= SEARCH;
                            count         <= '0;
                            done          <= 1'b0;
                            recalibrating <= 1'b1;
                            window        <= 1'b1;
                            position      <= 3'd2;
                            approximation <= 7'd4;
                            trim          <= window_base + 7'd4;
                        end
                    end

                    default: state <= WAIT;
                endcase
            end
        end
    end

endmodule
