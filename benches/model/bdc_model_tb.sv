// Converts each input of a list with the controller and the real-number model, one code a line.
`timescale 1ns / 1ps

module bdc_model_tb;

    localparam real Period    = 909.09;
    localparam int  DoneLimit = 70;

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

    // bridge on the excitation
    always @(vex or imbalance) begin
        vinp = vex * (1.0 + imbalance) / 2.0;
        vinn = vex * (1.0 - imbalance) / 2.0;
    end

    initial begin
        string inputs, codes, line, word;
        int    range, offset, input_file, code_file, status, count;
        real   value, supply;
        bit    positions;

        if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("codes=%s", codes))
            $fatal(1, "model bench: give +inputs=FILE and +codes=FILE");
        if ($value$plusargs("msel=%d", range)) msel = 5'(range);
        if ($value$plusargs("b_os=%d", offset)) b_os = 10'(offset);
        if ($value$plusargs("vh=%f", supply)) vh = supply;
        // inputs as DATA positions on the range's full scale, or else as imbalances
        positions = $test$plusargs("positions");

        input_file = $fopen(inputs, "r");
        code_file = $fopen(codes, "w");
        if (input_file == 0 || code_file == 0) $fatal(1, "model bench: cannot open %s or %s", inputs, codes);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        count = 0;
        while ($fgets(line, input_file) > 0) begin
            word = "";
            status = $sscanf(line, "%f %s", value, word);
            if (status != 1)
                $fatal(1, "model bench: cannot read input %0d ('%s') of %s", count + 1, line, inputs);
            imbalance = positions ? (value - 512.0) * model.full_scale(msel < 12 ? 12 : msel) / 512.0 : value;

            @(negedge clk) pd = 1'b0;
            for (int cycles = 0; cycles < DoneLimit && done !== 1'b1; cycles++) @(negedge clk);
            if (done !== 1'b1) $fatal(1, "model bench: no DONE within %0d cycles", DoneLimit);
            $fdisplay(code_file, "%0d", data);
            @(negedge clk) pd = 1'b1;
            repeat (2) @(negedge clk);
            count++;
        end

        $fclose(code_file);
        $display("model bench: %0d conversions, %0d sequence errors, %0d window misses", count,
                 model.sequence_errors, model.window_misses);
        $finish;
    end

endmodule
