`timescale 1ns / 1ps

module reset_test;

    logic       clk;
    logic       rstb;
    logic       fb;
    logic       hi;
    logic       lo;
    logic       host_write;
    logic [3:0] host_address;
    logic [7:0] host_write_data;

    logic [7:0] host_read_data;
    logic [6:0] band;
    logic [5:0] dac_p1, dac_p2, dac_n1, dac_n2;
    logic [2:0] icp;
    logic       n31, tank_en, div_en, pump_en, out_en, ref_en, preset, run;
    logic       locked, lost, cal_fail, hunt, busy;

    int unknowns = 0;
    int checks = 0;
    int seed = 1;

    pll_logic #(
        .BIAS_WAIT(8),
        .OSC_WAIT (4),
        .PUMP_LEAD(3)
    ) dut (.*);

    task automatic check(input string when);
        logic [50:0] outputs;
        outputs = {host_read_data, band, dac_p1, dac_p2, dac_n1, dac_n2, icp, n31, tank_en, div_en, pump_en,
                   out_en, ref_en, preset, run, locked, lost, cal_fail, hunt, busy};
        checks++;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("unknown output bit %0d %s at %0t", i, when, $time);
            end
        end
    endtask

    task automatic unknown_inputs();
        clk             = 1'bx;
        fb              = 1'bx;
        hi              = 1'bx;
        lo              = 1'bx;
        host_write      = 1'bx;
        host_address    = 'x;
        host_write_data = 'x;
    endtask

    task automatic random_inputs();
        fb              = $urandom(seed) % 2;
        hi              = $urandom(seed) % 2;
        lo              = $urandom(seed) % 2;
        host_write      = ($urandom(seed) % 8) == 0;
        host_address    = $urandom(seed) % 16;
        host_write_data = $urandom(seed) % 256;
    endtask

    // random inputs on every clk cycle, checked on each falling edge
    task automatic run_random(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            random_inputs();
            #2 clk = 1'b1;
            #2 fb = ~fb;
            #2 clk = 1'b0;
            #1 check("after reset, random inputs");
            #1;
        end
    endtask

    initial begin
        rstb = 1'b1;
        unknown_inputs();
        #1 rstb = 1'b0;
        #1 check("in reset, unknown inputs");
        repeat (4) begin
            #2 clk = 1'b1;
            #2 clk = 1'b0;
            #1 check("in reset, clk toggling, unknown inputs");
        end
        clk = 1'b0;
        #2 rstb = 1'b1;
        run_random(4000);

        unknown_inputs();
        #1 rstb = 1'b0;
        #1 check("second reset, unknown inputs");
        clk = 1'b0;
        #2 rstb = 1'b1;
        run_random(2000);

        $display("%0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
