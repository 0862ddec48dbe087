// Self-checking testbench of the controller driving the real-number model of the analog core.
`timescale 1ns / 1ps

module bdc_logic_tb;

    localparam real Period     = 909.09;
    localparam int  CycleLimit = 300000;
    localparam int  DoneLimit  = 70;

    logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, cal = 1'b0, cmp;
    logic [4:0]  msel = 5'd31;
    logic [9:0]  b_os = 10'd512;
    logic [9:0]  data;
    logic        done, bias_en, pre, share, ota_en, trig, purge, zrst, conn, cal_sw, cmp_clk;
    logic [30:0] sel, m;
    logic [10:0] bits;
    real         vh = 3.3, vinp = 0.0, vinn = 0.0, vex, imbalance = 0.0;

    bdc_ctrl controller (.*);
    bdc_model model (.*);

    always #(Period / 2) clk = ~clk;

    int cycles = 0;

    always @(posedge clk)
        if (++cycles > CycleLimit) $fatal(1, "logic testbench: still running after %0d cycles", CycleLimit);

    // bridge on the excitation
    always @(vex or imbalance) begin
        vinp = vex * (1.0 + imbalance) / 2.0;
        vinn = vex * (1.0 - imbalance) / 2.0;
    end

    // bookkeeping
    int checks = 0, failures = 0, reset_unknowns = 0;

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

    function automatic int unknown_outputs();
        logic [94:0] outputs;
        outputs = {data, done, bias_en, pre, share, ota_en, trig, purge, zrst, conn, cal_sw, cmp_clk,
                   sel, m, bits, cmp};
        unknown_outputs = 0;
        for (int i = 0; i < 95; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    endfunction

    task automatic count_unknowns(input string when);
        int unknown;
        unknown = unknown_outputs();
        reset_unknowns += unknown;
        if (unknown != 0) $display("UNKNOWN at %0t ns: %0d outputs %s", $time, unknown, when);
    endtask

    // DATA may only change together with DONE rising, or under reset
    always @(data) begin
        #0.001;
        expect_true(done === 1'b1 || rst_n === 1'b0, "DATA changed without DONE");
    end

    // input placed at a DATA position, 512 being balance, on the scale of one range
    function automatic real placed(input int scale, input real position);
        placed = (position - 512.0) * model.full_scale(scale) / 512.0;
    endfunction

    function automatic int taken(input int range);
        taken = (range < 12) ? 12 : range;
    endfunction

    // one conversion
    int trig_cycles = 0, selected = 0;

    always @(posedge clk) if (trig === 1'b1) trig_cycles++;

    always @(posedge share) selected = $countones(sel);

    task automatic wait_done();
        for (int wait_cycles = 0; wait_cycles < DoneLimit && done !== 1'b1; wait_cycles++) @(negedge clk);
        expect_true(done === 1'b1, $sformatf("no DONE within %0d cycles", DoneLimit));
    endtask

    task automatic convert(input int range, input real input_imbalance, output logic [9:0] result);
        int decisions;

        msel = 5'(range);
        imbalance = input_imbalance;
        trig_cycles = 0;
        selected = 0;
        decisions = model.decisions;
        @(negedge clk) pd = 1'b0;
        #1;
        expect_true(done === 1'b0, "DONE high as a conversion starts");
        wait_done();
        result = data;
        expect_true(trig_cycles == 1, $sformatf("sample enable high for %0d cycles", trig_cycles));
        expect_true(model.decisions - decisions == 11,
                    $sformatf("%0d comparator decisions in a conversion", model.decisions - decisions));
        expect_true(selected == taken(range),
                    $sformatf("MSEL %0d selected %0d unary cells", range, selected));
        @(negedge clk) pd = 1'b1;
        #1;
        expect_true(done === 1'b0 && powered_down(), "PD did not clear DONE and the analog controls");
        repeat (2) @(negedge clk);
    endtask

    // case tables
    string cases = "tests/cases/logic";

    function automatic int open_table(input string name);
        open_table = $fopen({cases, "/", name}, "r");
        if (open_table == 0) $fatal(1, "logic testbench: cannot open %s/%s", cases, name);
    endfunction

    // the next line that is neither blank nor a comment
    task automatic next_row(input int file, output bit found, output string row);
        string word;
        found = 0;
        while (!found && $fgets(row, file) > 0)
            found = $sscanf(row, "%s", word) == 1 && word[0] != "#";
    endtask

    task automatic garbled(input string table_name, input string row);
        $fatal(1, "logic testbench: cannot read the %s row '%s'", table_name, row);
    endtask

    // codes, over-range and MSEL below 12
    task automatic code_table();
        int file, range, scale, expected, over;
        real supply, position;
        string row, extra;
        bit found;
        logic [9:0] result;

        file = open_table("codes.txt");
        forever begin
            next_row(file, found, row);
            if (!found) break;
            if ($sscanf(row, "%d %d %f %f %d %d %s", range, scale, supply, position, expected, over, extra) != 6)
                garbled("codes.txt", row);
            vh = supply;
            convert(range, placed(scale, position), result);
            expect_true(result == 10'(expected),
                        $sformatf("MSEL %0d, %.2f V, input %.1f read %0d, not %0d", range, supply,
                                  position, result, expected));
            expect_true(model.over_range == over,
                        $sformatf("MSEL %0d, input %.1f, over-range %0d", range, position, model.over_range));
        end
        $fclose(file);
        vh = 3.3;
    endtask

    // every code, or every few, over the range
    task automatic sweep_table();
        int file, range, first, last, step;
        real supply;
        string row, extra;
        bit found;
        logic [9:0] result;

        file = open_table("sweeps.txt");
        forever begin
            next_row(file, found, row);
            if (!found) break;
            if ($sscanf(row, "%d %f %d %d %d %s", range, supply, first, last, step, extra) != 5 || step < 1)
                garbled("sweeps.txt", row);
            vh = supply;
            for (int code = first; code <= last; code += step) begin
                convert(range, placed(range, code + 0.5), result);
                expect_true(result == 10'(code) && model.over_range == 1'b0,
                            $sformatf("MSEL %0d sweep, input %0d.5 read %0d", range, code, result));
            end
        end
        $fclose(file);
        vh = 3.3;
    endtask

    // calibration with an offset on the comparator, the host's B_OS write, then conversions
    task automatic offset_table();
        int file, range, calibrated, expected;
        real offset, position;
        string row, extra;
        bit found;
        logic [9:0] result;

        file = open_table("offsets.txt");
        forever begin
            next_row(file, found, row);
            if (!found) break;
            if ($sscanf(row, "%d %f %d %f %d %s", range, offset, calibrated, position, expected, extra) != 5)
                garbled("offsets.txt", row);
            model.comparator_offset = -offset * model.comparator_lsb(taken(range), vh);
            cal = 1'b1;
            b_os = 10'd512;
            convert(range, placed(range, 900.5), result);
            expect_true(result == 10'(calibrated),
                        $sformatf("MSEL %0d, offset %.2f: CAL read %0d, not %0d", range, offset, result,
                                  calibrated));
            b_os = result;
            cal = 1'b0;
            convert(range, placed(range, position), result);
            expect_true(result == 10'(expected),
                        $sformatf("MSEL %0d, offset %.2f, B_OS %0d: input %.1f read %0d, not %0d",
                                  range, offset, b_os, position, result, expected));
            expect_true(model.over_range == 1'b0,
                        $sformatf("MSEL %0d, offset %.2f: input %.1f beyond the DAC", range, offset, position));
        end
        $fclose(file);
        model.comparator_offset = 0.0;
        b_os = 10'd512;
    endtask

    // PD rising in each phase; the conversion before reads 300 and the one after 700
    task automatic abort_table();
        int file, cycle, kept;
        real delay;
        string row, phase, extra;
        bit found;
        logic [9:0] result;

        file = open_table("aborts.txt");
        forever begin
            next_row(file, found, row);
            if (!found) break;
            if ($sscanf(row, "%s %d %f %d %s", phase, cycle, delay, kept, extra) != 4 || delay >= Period)
                garbled("aborts.txt", row);
            convert(31, placed(31, 300.5), result);
            expect_true(result == 10'd300, $sformatf("%s abort: the conversion before read %0d", phase, result));

            imbalance = placed(31, 900.5);
            @(negedge clk) pd = 1'b0;
            while (controller.cycle != 6'(cycle)) @(controller.cycle);
            #(delay) pd = 1'b1;
            #1;
            expect_true(powered_down(), $sformatf("%s abort: analog controls not in power-down", phase));
            expect_true(done === 1'b0, $sformatf("%s abort: DONE high", phase));
            expect_true(data === 10'(kept), $sformatf("%s abort: DATA %0d, not %0d", phase, data, kept));
            expect_true(vex == 0.0, $sformatf("%s abort: bridge still excited", phase));
            repeat (3) @(negedge clk);
            expect_true(data === 10'(kept) && done === 1'b0,
                        $sformatf("%s abort: DATA or DONE moved in power-down", phase));

            convert(31, placed(31, 700.5), result);
            expect_true(result == 10'd700, $sformatf("%s abort: the conversion after read %0d", phase, result));
        end
        $fclose(file);
    endtask

    // DONE and DATA held through a long power-down and into the next conversion
    task automatic power_down_hold();
        logic [9:0] result;

        msel = 5'd31;
        imbalance = placed(31, 420.5);
        @(negedge clk) pd = 1'b0;
        wait_done();
        repeat (5) begin
            @(negedge clk);
            expect_true(done === 1'b1 && data === 10'd420, "DONE or DATA lost while PD stays low");
        end
        @(negedge clk) pd = 1'b1;
        repeat (200) begin
            @(negedge clk);
            expect_true(done === 1'b0 && data === 10'd420, "DONE or DATA moved in power-down");
        end

        imbalance = placed(31, 610.5);
        @(negedge clk) pd = 1'b0;
        for (int wait_cycles = 0; wait_cycles < DoneLimit && done !== 1'b1; wait_cycles++) begin
            expect_true(data === 10'd420, "DATA moved before the new result");
            @(negedge clk);
        end
        expect_true(data === 10'd610, $sformatf("new result %0d after power-down, not 610", data));
        @(negedge clk) pd = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // reset in the middle of a conversion, and a conversion started by its release with PD low
    task automatic reset_during_conversion();
        msel = 5'd31;
        imbalance = placed(31, 250.5);
        @(negedge clk) pd = 1'b0;
        while (controller.cycle != 6'd48) @(controller.cycle);
        #200 rst_n = 1'b0;
        #1;
        count_unknowns("after RST_N fell in the bit cycles");
        expect_true(powered_down() && done === 1'b0 && data === 10'd0,
                    "RST_N in the bit cycles did not clear the controller");
        repeat (2) @(negedge clk);
        count_unknowns("in reset with PD low");

        imbalance = placed(31, 800.5);
        @(negedge clk) rst_n = 1'b1;
        wait_done();
        count_unknowns("at DONE after the release");
        expect_true(data === 10'd800, $sformatf("conversion from the reset release read %0d, not 800", data));
        @(negedge clk) pd = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // The spread of repeated conversions against the noise put into the model. The expected
    // spread takes the comparator's noise back to the input and adds the quantisation.
    task automatic noise_spread();
        int  count = 64;
        real lsb, comparator_share, expected, sum, square, mean, spread;
        logic [9:0] result;

        model.read_parameters({cases, "/noise.params"});
        lsb = model.full_scale(31) * vh / 512.0;
        comparator_share = model.comparator_noise * lsb / model.comparator_lsb(31, vh);
        expected = $sqrt((2.0 * model.sample_noise ** 2 + 2.0 * model.purge_noise ** 2
                          + comparator_share ** 2) / lsb ** 2 + 1.0 / 12.0);
        sum = 0.0;
        square = 0.0;
        for (int i = 0; i < count; i++) begin
            convert(31, placed(31, 600.5), result);
            sum += result;
            square += 1.0 * result * result;
        end
        mean = sum / count;
        spread = $sqrt(square / count - mean ** 2);
        expect_true(mean > 600.0 - 3.0 * expected / $sqrt(count) && mean < 600.0 + 3.0 * expected / $sqrt(count),
                    $sformatf("mean code %.2f with noise, not 600", mean));
        expect_true(spread > 0.75 * expected && spread < 1.33 * expected,
                    $sformatf("code spread %.2f LSB rms with noise, expected %.2f", spread, expected));
        model.read_parameters({cases, "/quiet.params"});
    endtask

    // the model's DAC weights follow its bridge capacitor
    task automatic bridge_capacitor();
        real nominal;
        logic [9:0] result;

        nominal = model.c_bridge;
        void'(model.set_scalar("c_bridge", 2.0 * nominal));
        convert(31, placed(31, 700.5), result);
        expect_true(result < 10'd698 || result > 10'd702,
                    $sformatf("doubled bridge capacitor still read %0d for 700", result));
        void'(model.set_scalar("c_bridge", nominal));
        convert(31, placed(31, 700.5), result);
        expect_true(result == 10'd700, $sformatf("restored bridge capacitor read %0d for 700", result));
    endtask

    initial begin
        void'($value$plusargs("cases=%s", cases));

        // reset at power-up
        repeat (2) @(negedge clk);
        count_unknowns("in reset at power-up");
        expect_true(powered_down() && done === 1'b0 && data === 10'd0, "outputs not cleared in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        count_unknowns("after the release with PD high");
        expect_true(powered_down(), "outputs left power-down with PD high");

        code_table();
        sweep_table();
        offset_table();
        abort_table();
        power_down_hold();
        reset_during_conversion();
        bridge_capacitor();
        noise_spread();

        expect_true(model.sequence_errors == 0,
                    $sformatf("%0d sequence errors in the model", model.sequence_errors));
        expect_true(model.window_misses == 0,
                    $sformatf("%0d decisions with Z outside 0 V to VDD", model.window_misses));
        $display("logic testbench: %0d checks, %0d failures, %0d reset unknowns", checks, failures,
                 reset_unknowns);
        $finish;
    end

endmodule
