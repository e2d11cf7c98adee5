`timescale 1ns/1ps

module lovar_trim_tb;

    localparam real ClockPeriod = 20.0;
    localparam real StartupWait = 200_000.0;
    localparam real SettleWait = 20_000.0;
    localparam logic [4:0] MiddleCode = 5'd16;

    // the divider's tap unit gives 4.2 to 5.5 mV a code, 4.8 mV at the middle
    localparam real VoutNominal = 1.2;
    localparam real VoutTolerance = 0.018;
    localparam real StepNominal = 0.0048;
    localparam real StepMin = 0.5 * StepNominal;
    localparam real StepMax = 1.5 * StepNominal;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_we = 1'b0;
    logic [4:0] trim_d = '0;
    logic [4:0] trim;
    logic en = 1'b0;
    real vin = 2.5;
    real iload = 1.0e-3;
    real vout;
    real vout_at [0:31];
    int failures = 0;

    lovar_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .trim_d(trim_d),
        .trim(trim)
    );

    lovar_model regulator (
        .en(en),
        .trim(trim),
        .vin(vin),
        .iload(iload),
        .vout(vout)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // inputs change on the falling edge, away from the capturing edge
    task automatic write_code(input logic [4:0] code, input logic enable);
        @(negedge clk);
        trim_d = code;
        trim_we = enable;
        @(negedge clk);
        trim_we = 1'b0;
    endtask

    initial begin
        // reset value
        repeat (3) @(posedge clk);
        #1;
        assert (trim === MiddleCode) else begin
            failures++;
            $error("reset value %0d, expected %0d", trim, MiddleCode);
        end

        // output at the middle code
        @(negedge clk) rst_n = 1'b1;
        en = 1'b1;
        #(StartupWait);
        assert (vout > VoutNominal - VoutTolerance && vout < VoutNominal + VoutTolerance) else begin
            failures++;
            $error("vout %.4f V at code %0d, expected %.3f V within %.0f mV",
                   vout, trim, VoutNominal, VoutTolerance * 1e3);
        end

        // a write lands on the clock edge and not before
        @(negedge clk);
        trim_d = 5'd21;
        trim_we = 1'b1;
        @(posedge clk);
        assert (trim === MiddleCode) else begin
            failures++;
            $error("code %0d before the write edge, expected %0d", trim, MiddleCode);
        end
        #1;
        assert (trim === 5'd21) else begin
            failures++;
            $error("code %0d after the write edge, expected 21", trim);
        end
        @(negedge clk) trim_we = 1'b0;

        // no write without trim_we
        write_code(5'd9, 1'b0);
        repeat (2) @(posedge clk);
        #1;
        assert (trim === 5'd21) else begin
            failures++;
            $error("code %0d after a write with trim_we low, expected 21", trim);
        end

        // reset between clock edges acts at once and holds off writes
        @(posedge clk);
        #(ClockPeriod / 4) rst_n = 1'b0;
        #1;
        assert (trim === MiddleCode) else begin
            failures++;
            $error("code %0d during reset, expected %0d", trim, MiddleCode);
        end
        write_code(5'd5, 1'b1);
        #1;
        assert (trim === MiddleCode) else begin
            failures++;
            $error("code %0d after a write in reset, expected %0d", trim, MiddleCode);
        end
        @(negedge clk) rst_n = 1'b1;

        // every code, read back and measured
        for (int code = 0; code < 32; code++) begin
            write_code(code[4:0], 1'b1);
            assert (trim === code[4:0]) else begin
                failures++;
                $error("code %0d read back as %0d", code, trim);
            end
            #(SettleWait);
            vout_at[code] = vout;
        end

        // one step a code, upwards, since a higher code taps lower on the divider
        for (int code = 1; code < 32; code++) begin
            assert (vout_at[code] - vout_at[code - 1] > StepMin
                    && vout_at[code] - vout_at[code - 1] < StepMax) else begin
                failures++;
                $error("step from code %0d to %0d is %.2f mV, expected %.1f to %.1f mV",
                       code - 1, code, (vout_at[code] - vout_at[code - 1]) * 1e3,
                       StepMin * 1e3, StepMax * 1e3);
            end
        end
        $display("vout_code0_v = %.5f", vout_at[0]);
        $display("vout_code16_v = %.5f", vout_at[16]);
        $display("vout_code31_v = %.5f", vout_at[31]);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
