module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       reply,
    input  logic       fast,
    output logic [6:0] code,
    output logic       ask,
    output logic       done
);
    assign code = '0;
    assign ask  = 1'b0;
    assign done = 1'b0;
endmodule
