// Self-checking Icarus testbench of the SAR controller, with an ideal comparator.
`timescale 1ns / 1ps

module bdc_ctrl_tb;

    localparam real Period = 909.09;

    logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, cal = 1'b0, cmp;
    logic [4:0]  msel = 5'd31;
    logic [9:0]  b_os = 10'd512;
    logic [9:0]  data;
    logic        done, bias_en, pre, share, ota_en, trig, purge, zrst, conn, cal_sw, cmp_clk;
    logic [30:0] sel, m;
    logic [10:0] bits;

    bdc_ctrl dut (.*);

    always #(Period / 2) clk = ~clk;

    // ideal comparator: the DAC side is above an input worth `target` raw LSB
    real target = 544.0;

    function automatic int weigh(input logic [10:0] code);
        int weights [11] = '{1, 2, 4, 8, 16, 32, 64, 64, 128, 256, 512};
        weigh = 0;
        for (int i = 0; i < 11; i++) if (code[i]) weigh += weights[i];
    endfunction

    always @(posedge cmp_clk) cmp <= (weigh(bits) > target);
    initial cmp = 1'b0;

    int failures = 0;
    int checks = 0;

    task automatic expect_true(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    function automatic logic powered_down();
        return bias_en === 1'b0 && pre === 1'b1 && share === 1'b0 && ota_en === 1'b0
            && trig === 1'b0 && purge === 1'b1 && zrst === 1'b1 && conn === 1'b0
            && cal_sw === 1'b0 && cmp_clk === 1'b0 && sel === '0 && m === '0 && bits === '0;
    endfunction

    // ordering watch over the whole run: Y-X is never joined while Z is grounded or X purged,
    // and bottom plates only move while X is purged or floating after the lift
    always @(conn or zrst or purge) begin
        #0;
        if (conn === 1'b1) begin
            expect_true(zrst === 1'b0, "Y-X joined while Z is grounded");
            expect_true(purge === 1'b0, "Y-X joined while X is purged");
        end
    end

    always @(m) if (m === '0 && rst_n && !pd) expect_true(purge === 1'b1, "lift released with X floating");

    // one conversion from PD falling, counting cycles
    int trig_cycles;
    time pulse_start;

    always @(posedge clk) if (trig === 1'b1) trig_cycles++;

    task automatic convert(input real input_raw, input logic [4:0] range, input logic [9:0] offset,
                           input int expected);
        target = input_raw;
        msel = range;
        b_os = offset;
        trig_cycles = 0;
        @(negedge clk) pd = 1'b0;
        wait (done === 1'b1);
        @(negedge clk);
        expect_true(data === 10'(expected),
                    $sformatf("DATA %0d for input %0.1f, B_OS %0d, expected %0d", data, input_raw, offset, expected));
        expect_true(trig_cycles == 1, $sformatf("sample enable high for %0d cycles", trig_cycles));
        expect_true(conn === 1'b0, "Y-X still joined at DONE");
        repeat (3) @(negedge clk);
        expect_true(zrst === 1'b1 && purge === 1'b1, "Z or X not grounded after Done");
        expect_true(bias_en === 1'b0 && ota_en === 1'b0, "analog still on after Done");
        expect_true(m === '0 && bits === '0, "bottom plates not grounded after Done");
        @(negedge clk) pd = 1'b1;
        #1;
        expect_true(done === 1'b0, "DONE still high with PD high");
        expect_true(data === 10'(expected), "DATA lost in power-down");
        repeat (2) @(negedge clk);
    endtask

    int lifted_count, selected_count;

    initial begin
        repeat (2) @(negedge clk);
        expect_true(powered_down(), "outputs not in power-down during reset");
        expect_true(done === 1'b0 && data === 10'd0, "DONE or DATA unknown during reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        expect_true(powered_down(), "outputs left power-down with PD high");

        // transfer: DATA = clamp(raw - 32 - (B_OS - 512), 0, 1023)
        convert(544.2, 5'd31, 10'd512, 512);
        convert(800.6, 5'd31, 10'd512, 768);
        convert(800.6, 5'd31, 10'd520, 760);
        convert(20.3, 5'd31, 10'd512, 0);
        convert(1080.5, 5'd31, 10'd512, 1023);
        convert(1080.5, 5'd31, 10'd600, 960);
        convert(1.2, 5'd31, 10'd400, 81);

        // range select, and MSEL below 12 taken as 12
        target = 544.2;
        msel = 5'd5;
        @(negedge clk) pd = 1'b0;
        wait (bias_en === 1'b1);
        #1;
        expect_true(purge === 1'b1 && bits === 11'b100_0010_0000, "X not purged with the 544-LSB code");
        wait (m !== '0);
        #1;
        expect_true(purge === 1'b0 && bits === 11'b100_0000_0000, "start code not applied with the lift");
        wait (share === 1'b1);
        selected_count = $countones(sel);
        lifted_count = $countones(m);
        expect_true(selected_count == 12 && lifted_count == 9,
                    $sformatf("MSEL 5 gave %0d selected, %0d lifted", selected_count, lifted_count));
        @(negedge clk) pd = 1'b1;
        repeat (3) @(negedge clk);
        msel = 5'd31;
        @(negedge clk) pd = 1'b0;
        wait (share === 1'b1);
        expect_true($countones(sel) == 31 && $countones(m) == 21, "MSEL 31 lift");

        // PD rising inside the sample cycle clears the pulse enable at once
        @(negedge clk) pd = 1'b1;
        repeat (3) @(negedge clk);
        @(negedge clk) pd = 1'b0;
        wait (trig === 1'b1);
        #100 pd = 1'b1;
        #1;
        expect_true(trig === 1'b0, "sample enable survives PD");
        expect_true(powered_down(), "abort did not return to power-down");

        // a new PD falling edge restarts from Wake and converts
        repeat (2) @(negedge clk);
        convert(700.4, 5'd31, 10'd512, 668);

        // calibration switch follows CAL during a conversion
        cal = 1'b1;
        @(negedge clk) pd = 1'b0;
        wait (share === 1'b1);
        expect_true(cal_sw === 1'b1, "CAL input switch open in a calibration conversion");
        @(negedge clk) pd = 1'b1;
        #1;
        expect_true(cal_sw === 1'b0, "CAL input switch closed in power-down");

        $display("controller testbench: %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "controller testbench failed");
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "controller testbench timed out");
    end

endmodule
