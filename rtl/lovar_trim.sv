`timescale 1ns/1ps

module lovar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_we,
    input  logic [4:0] trim_d,
    output logic [4:0] trim
);

    localparam logic [4:0] MiddleCode = 5'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= MiddleCode;
        else if (trim_we)
            trim <= trim_d;
    end

endmodule
