`timescale 1ns/1ps

module lovar_trim_reset;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_we;
    logic [4:0] trim_d;
    logic [4:0] trim;
    logic [4:0] unknown_mask = '0;

    lovar_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .trim_d(trim_d),
        .trim(trim)
    );

    always #10 clk = ~clk;

    task automatic check_outputs();
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(trim[bit_index]))
                unknown_mask[bit_index] = 1'b1;
    endtask

    initial begin
        // inputs stay unknown through reset, which must still set every output
        rst_n = 1'b0;
        trim_we = 1'bx;
        trim_d = 'x;
        #1 check_outputs();
        repeat (3) @(posedge clk);
        #1 check_outputs();

        // idle after release
        trim_we = 1'b0;
        trim_d = 5'd0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1 check_outputs();
        end

        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $finish;
    end

endmodule
