module trim_sar #(
    parameter int WAIT = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       reply,
    input  logic       fast,
    output logic [6:0] code,
    output logic       ask,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, SETTLE, ASK, DONE} state_t;

    state_t                      state;
    logic   [6:0]                trial;
    logic   [$clog2(WAIT) - 1:0] settle;
    logic   [1:0]                reset_sync;
    logic                        reset_n;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // successive approximation
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state  <= IDLE;
            code   <= '0;
            trial  <= '0;
            settle <= '0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state  <= SETTLE;
                        code   <= 7'b1000000;
                        trial  <= 7'b1000000;
                        settle <= WAIT - 1;
                    end

                // loaded with WAIT - 1 on the code change, so ask rises on the WAIT-th edge after it
                SETTLE:
                    if (settle == 0)
                        state <= ASK;
                    else
                        settle <= settle - 1;

                ASK:
                    if (reply) begin
                        // drop the trial bit on a slow verdict and try the next one on the same edge
                        code   <= (fast ? code : code & ~trial) | (trial >> 1);
                        trial  <= trial >> 1;
                        settle <= WAIT - 1;
                        if (trial[0])
                            state <= DONE;
                        else
                            state <= SETTLE;
                    end

                default: ;
            endcase
        end

    assign ask  = state == ASK;
    assign done = state == DONE;

endmodule
