// Real-number model of the lerbridgeadc analog core, driven by bdc_ctrl through its own ports.
//
// Each node of the converter is a charge that the controller's outputs freeze or release: the
// samplers freeze the bridge outputs on C_S and the excitation on C_EXS at the end of the pulse,
// the purge freezes both DAC top plates and lower nodes, and Connect joins Y to X. At every
// comparator clock we solve the two sides' top plate, lower node and Z from those charges and
// the bottom plates the controller drives, and decide on Z_P - Z_N.
//
// Every value below can be replaced from a parameter file given as +params=FILE (ParamsArg
// renames the plusarg), one "name value" pair a line in SI units, with # starting a comment. The
// array capacitors also take one side (c_bridge.n) or one element (c_unary.p.7, c_bit.n.10), and
// a later line wins.
`timescale 1ns / 1ps

module bdc_model #(
    parameter ParamsArg = "params"
) (
    input  real         vh,
    input  real         vinp,
    input  real         vinn,

    input  logic        bias_en,
    input  logic        pre,
    input  logic        share,
    input  logic        ota_en,
    input  logic        trig,
    input  logic        purge,
    input  logic        zrst,
    input  logic        conn,
    input  logic        cal_sw,
    input  logic        cmp_clk,
    input  logic [30:0] sel,
    input  logic [30:0] m,
    input  logic [10:0] bits,

    output logic        cmp,
    output real         vex
);

    localparam int P = 0;
    localparam int N = 1;

    // DAC capacitors, one side (F)
    // A cap_cmim has 1.5 fF/um2 and 0.04 fF/um of edge. We put 3.66 fF of switch junctions on
    // each unary cell, split evenly between X and its top plate, which brings C_X to the 1412 C_u
    // at MSEL 31 that the DAC netlist gives.
    real c_unit       = 9.775e-15;      // 2.5 um square, binary unit
    real c_unary      = 428.0728e-15;   // 16.84 um square
    real c_unary_top  = 3.33e-15;       // stub and switch junction, selected cells only
    real c_select     = 1.83e-15;       // switch junction on X, every cell
    real c_x_wire     = 40e-15;
    real c_bridge     = 9.85175e-15;    // 2.51 um square
    real c_lower_wire = 2.38e-15;       // 31 times the bridge capacitor's excess over C_u

    // sampler and comparator input (F)
    real c_sample = 4.0021e-12;         // C_S, 51.6 um square
    real c_y      = 107e-15;            // plate load and switch junctions, AC run at tt
    real c_z      = 1.086e-12;          // the 1 pF kickback load and the comparator's gates

    // V_DAC generator
    real c_exs         = 4.00162e-12;   // ten 16.28 um squares
    real c_divider     = 400.162e-15;
    real buffer_gain   = 1.0;
    real buffer_offset = 0.0;           // V
    real rail_kick     = 0.0;           // V_DAC at the decisions less its settled value (V)

    // timing (s) and levels (V)
    real pulse_width      = 170e-9;
    real input_tau        = 16e-9;
    real exs_tau          = 16e-9;
    real comparator_delay = 100e-9;
    real z_release_kick   = 15e-3;
    real vdd              = 1.2;

    // offset and noise, V rms where not stated
    // The defaults are kT/C at 300 K of C_S, C_EXS and C_X at MSEL 31, the comparator's
    // budget, and a rail noise that reads 5 uV at the input at full scale.
    real comparator_offset = 0.0;       // added to Z_P - Z_N (V)
    real x_coupling        = 0.0;       // share of X_P - X_N added to Z_P - Z_N
    real sample_noise      = 32.2e-6;   // on each Y
    real exs_noise         = 32.2e-6;
    real purge_noise       = 17.3e-6;   // on each X
    real vdac_noise        = 220e-6;    // drawn for every decision
    real comparator_noise  = 150e-6;    // at Z, drawn for every decision
    int  seed              = 1;

    // capacitors of each side
    real unary [2][31];
    real binary[2][11];
    real bridge[2];
    real hold  [2];

    // binary units of bits 0 to 4 on the lower node and 5 to 10 on X
    function automatic int binary_units(input int k);
        binary_units = (k < 5) ? 1 << k : (k < 7) ? k - 4 : 1 << (k - 6);
    endfunction

    function automatic void spread_unary(input int side);
        for (int i = 0; i < 31; i++) unary[side][i] = c_unary;
    endfunction

    function automatic void spread_binary(input int side);
        for (int k = 0; k < 11; k++) binary[side][k] = binary_units(k) * c_unit;
    endfunction

    // parameter file
    int    parameters_read = 0;
    string parameter_file;

    function automatic bit is_number(input string text);
        is_number = text.len() > 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") is_number = 0;
    endfunction

    function automatic bit set_scalar(input string name, input real value);
        set_scalar = 1;
        if      (name == "c_unit")            begin c_unit = value; spread_binary(P); spread_binary(N); end
        else if (name == "c_unary")           begin c_unary = value; spread_unary(P); spread_unary(N); end
        else if (name == "c_bridge")          begin c_bridge = value; bridge = '{value, value}; end
        else if (name == "c_sample")          begin c_sample = value; hold = '{value, value}; end
        else if (name == "c_unary_top")       c_unary_top = value;
        else if (name == "c_select")          c_select = value;
        else if (name == "c_x_wire")          c_x_wire = value;
        else if (name == "c_lower_wire")      c_lower_wire = value;
        else if (name == "c_y")               c_y = value;
        else if (name == "c_z")               c_z = value;
        else if (name == "c_exs")             c_exs = value;
        else if (name == "c_divider")         c_divider = value;
        else if (name == "buffer_gain")       buffer_gain = value;
        else if (name == "buffer_offset")     buffer_offset = value;
        else if (name == "rail_kick")         rail_kick = value;
        else if (name == "pulse_width")       pulse_width = value;
        else if (name == "input_tau")         input_tau = value;
        else if (name == "exs_tau")           exs_tau = value;
        else if (name == "comparator_delay")  comparator_delay = value;
        else if (name == "z_release_kick")    z_release_kick = value;
        else if (name == "vdd")               vdd = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name == "x_coupling")        x_coupling = value;
        else if (name == "sample_noise")      sample_noise = value;
        else if (name == "exs_noise")         exs_noise = value;
        else if (name == "purge_noise")       purge_noise = value;
        else if (name == "vdac_noise")        vdac_noise = value;
        else if (name == "comparator_noise")  comparator_noise = value;
        else if (name == "seed" && value == $rtoi(value)) seed = $rtoi(value);
        else set_scalar = 0;
    endfunction

    // c_unary.p, c_unary.p.7, c_bit.n.10, c_bridge.n, c_sample.p
    function automatic bit set_element(input string name, input real value);
        string base, side_name, index_name;
        int first_dot, second_dot, side, index, size;

        first_dot = -1;
        second_dot = -1;
        for (int i = 0; i < name.len(); i++)
            if (name[i] == ".") begin
                if (first_dot < 0) first_dot = i;
                else if (second_dot < 0) second_dot = i;
                else return 0;
            end
        if (first_dot < 1) return 0;

        base = name.substr(0, first_dot - 1);
        if (second_dot < 0) begin
            side_name = name.substr(first_dot + 1, name.len() - 1);
            index = -1;
        end else begin
            side_name = name.substr(first_dot + 1, second_dot - 1);
            index_name = name.substr(second_dot + 1, name.len() - 1);
            if (!is_number(index_name)) return 0;
            index = index_name.atoi();
        end
        if      (side_name == "p") side = P;
        else if (side_name == "n") side = N;
        else return 0;

        size = (base == "c_unary") ? 31 : (base == "c_bit") ? 11 : 1;
        if (index >= size) return 0;
        if (base == "c_unary") begin
            if (index < 0) for (int i = 0; i < 31; i++) unary[side][i] = value;
            else unary[side][index] = value;
        end else if (base == "c_bit" && index >= 0) binary[side][index] = value;
        else if (base == "c_bridge" && index < 0) bridge[side] = value;
        else if (base == "c_sample" && index < 0) hold[side] = value;
        else return 0;
        return 1;
    endfunction

    task automatic read_parameters(input string path);
        int    file, fields;
        string line, name, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (name == "") continue;
            if (fields != 2) $fatal(1, "model: cannot read '%s' in %s", name, path);
            if (!set_scalar(name, value) && !set_element(name, value))
                $fatal(1, "model: unknown parameter or bad value '%s' in %s", name, path);
            parameters_read++;
        end
        $fclose(file);
    endtask

    int noise_seed;
    bit trace;

    initial begin
        string format;

        spread_unary(P);
        spread_unary(N);
        spread_binary(P);
        spread_binary(N);
        bridge = '{c_bridge, c_bridge};
        hold = '{c_sample, c_sample};
        format = {ParamsArg, "=%s"};
        if ($value$plusargs(format, parameter_file)) begin
            read_parameters(parameter_file);
            $display("model: %0d parameters from %s", parameters_read, parameter_file);
        end
        noise_seed = seed;
        // +trace prints the nodes at every decision, for comparison with a transistor run
        trace = $test$plusargs("trace");
    end

    function automatic real gaussian(input real rms);
        gaussian = rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // checks on the controller's sequence, read by the testbench
    int sequence_errors = 0;
    int window_misses   = 0;
    int decisions       = 0;
    bit over_range      = 1'b0;

    task automatic sequence_error(input string what);
        sequence_errors++;
        $display("model: %s at %0t ns", what, $time);
    endtask

    // DAC sums
    function automatic real x_capacitance(input int side);
        x_capacitance = 31 * c_select + c_x_wire + bridge[side];
        for (int i = 0; i < 31; i++) if (sel[i]) x_capacitance += unary[side][i] + c_unary_top;
        for (int k = 5; k < 11; k++) x_capacitance += binary[side][k];
    endfunction

    function automatic real lower_capacitance(input int side);
        lower_capacitance = c_lower_wire + bridge[side];
        for (int k = 0; k < 5; k++) lower_capacitance += binary[side][k];
    endfunction

    // The P side puts a set bit on the rail and the N side its complement. Both lift the same
    // unary cells.
    function automatic real plate(input int side, input logic bit_value, input real rail);
        plate = ((bit_value == 1'b1) != (side == N)) ? rail : 0.0;
    endfunction

    function automatic real x_drive(input int side, input logic [10:0] code, input real rail);
        x_drive = 0.0;
        for (int i = 0; i < 31; i++) if (sel[i] && m[i]) x_drive += unary[side][i] * rail;
        for (int k = 5; k < 11; k++) x_drive += binary[side][k] * plate(side, code[k], rail);
    endfunction

    function automatic real lower_drive(input int side, input logic [10:0] code, input real rail);
        lower_drive = 0.0;
        for (int k = 0; k < 5; k++) lower_drive += binary[side][k] * plate(side, code[k], rail);
    endfunction

    // the share of C_X that the lower node hides behind the bridge capacitor
    function automatic real x_effective(input int side);
        x_effective = x_capacitance(side) - bridge[side] ** 2 / lower_capacitance(side);
    endfunction

    // V_DAC rail
    // C_EXS keeps its sample until the discharged divider unit is joined to it.
    real exs       = 0.0;
    real divided   = 0.0;
    real exs_start = 0.0;
    real vdac      = 0.0;

    function automatic real ratio();
        ratio = c_exs / (c_exs + c_divider);
    endfunction

    always @(posedge share) begin
        divided = ratio() * exs;
        exs_start = divided;
    end

    always @(pre or share or ota_en or bias_en or vh or divided)
        if (pre) vdac = vh;
        else if (share && ota_en && bias_en) vdac = buffer_gain * divided + buffer_offset;

    // sampling pulse
    bit  exciting = 1'b0;
    real pulse_start;
    real y_start[2];
    real y_sample[2];
    real y_charge[2];
    real z_charge[2];

    initial begin
        vex = 0.0;
        for (int side = P; side <= N; side++) begin
            y_start[side] = 0.0;
            y_charge[side] = 0.0;
            z_charge[side] = 0.0;
        end
    end

    always @(vh) if (exciting) vex = vh;

    always @(posedge trig) if (bias_en) begin
        exciting = 1'b1;
        pulse_start = $realtime;
        vex = vh;
        over_range = 1'b0;
        #(pulse_width * 1e9);
        if (exciting) end_pulse();
    end

    always @(negedge trig) if (exciting) end_pulse();

    function automatic real settled(input real start, input real target, input real time_ns,
                                    input real tau);
        settled = (tau > 0.0) ? target + (start - target) * $exp(-time_ns * 1e-9 / tau) : target;
    endfunction

    task automatic end_pulse();
        real length, input_voltage[2];

        length = $realtime - pulse_start;
        input_voltage = '{vinp, cal_sw ? vinp : vinn};
        if (!zrst || conn) sequence_error("samplers opened with Z free or Y joined");
        for (int side = P; side <= N; side++) begin
            y_sample[side] = settled(y_start[side], input_voltage[side], length, input_tau)
                           + gaussian(sample_noise);
            y_charge[side] = (hold[side] + c_y) * y_sample[side];
        end
        exs = settled(exs_start, vex, length, exs_tau) + gaussian(exs_noise);
        exs_start = exs;
        exciting = 1'b0;
        vex = 0.0;
    endtask

    // purge
    real x_charge[2];
    real lower_charge[2];

    function automatic real lower_reference(input int side, input real rail);
        lower_reference = (side == N) ? rail : 0.0;
    endfunction

    always @(purge or bits or m or sel or vdac)
        if (purge)
            for (int side = P; side <= N; side++) begin
                x_charge[side] = -x_drive(side, bits, vdac) - bridge[side] * lower_reference(side, vdac);
                lower_charge[side] = lower_capacitance(side) * lower_reference(side, vdac)
                                   - lower_drive(side, bits, vdac);
            end

    always @(negedge purge)
        for (int side = P; side <= N; side++)
            x_charge[side] += x_effective(side) * gaussian(purge_noise);

    // A reset clears sel and raises purge at the same edge, so we look once both have landed.
    always @(sel) #0 if (!purge) sequence_error("range changed with X floating");

    // Z release
    // The kick dummy lifts Z by z_release_kick with Y still open.
    always @(negedge zrst)
        for (int side = P; side <= N; side++) begin
            real open_y;
            open_y = c_z + hold[side] * c_y / (hold[side] + c_y);
            z_charge[side] = -hold[side] * y_charge[side] / (hold[side] + c_y)
                           + z_release_kick * open_y;
        end

    always @(posedge conn) if (zrst || purge) sequence_error("Y joined with Z grounded or X purged");

    // node voltages of one side
    real y_last[2];

    task automatic settle_nodes(input int side, input logic [10:0] code, input real rail,
                                output real vx, output real vz);
        real cx, cl, cb, cs, rhs_x, rhs_l;

        cb = bridge[side];
        cs = hold[side];
        cl = lower_capacitance(side);
        rhs_l = lower_charge[side] + lower_drive(side, code, rail);
        if (purge) vx = 0.0;
        else if (conn) begin
            cx = x_capacitance(side) + c_y + cs;
            rhs_x = x_charge[side] + y_charge[side] + x_drive(side, code, rail);
            if (zrst)
                vx = (rhs_x + cb * rhs_l / cl) / (cx - cb ** 2 / cl);
            else
                vx = (rhs_x + cb * rhs_l / cl + cs * z_charge[side] / (cs + c_z))
                   / (cx - cb ** 2 / cl - cs ** 2 / (cs + c_z));
        end else begin
            cx = x_capacitance(side);
            rhs_x = x_charge[side] + x_drive(side, code, rail);
            vx = (rhs_x + cb * rhs_l / cl) / (cx - cb ** 2 / cl);
        end

        if (zrst) vz = 0.0;
        else if (conn) vz = (z_charge[side] + cs * vx) / (cs + c_z);
        else vz = (z_charge[side] * (cs + c_y) + cs * y_charge[side])
                / ((cs + c_z) * (cs + c_y) - cs ** 2);
    endtask

    always @(negedge conn) for (int side = P; side <= N; side++) y_start[side] = y_last[side];

    // comparator
    // The last decision is the one with bit 0 set. Its residue, against the step of that bit,
    // tells whether the input lay beyond what the DAC reaches.
    initial cmp = 1'b0;

    always @(posedge cmp_clk) begin
        real rail, vx[2], vz[2], below_x[2], below_z[2], difference, step;
        bit  decision;

        if (!conn) sequence_error("comparator clocked with Y open");
        rail = vdac + rail_kick + gaussian(vdac_noise);
        for (int side = P; side <= N; side++) begin
            settle_nodes(side, bits, rail, vx[side], vz[side]);
            if (vz[side] < 0.0 || vz[side] > vdd) window_misses++;
        end
        for (int side = P; side <= N; side++) y_last[side] = vx[side];
        difference = vz[P] - vz[N] + comparator_offset + x_coupling * (vx[P] - vx[N]);
        decision = difference + gaussian(comparator_noise) > 0.0;
        decisions++;
        if (trace)
            $display("model: decision %0d at %0t ns, rail %.6f V, X %.6f %.6f V, Z %.6f %.6f V, Z_P - Z_N %.4f mV",
                     decisions, $time, rail, vx[P], vx[N], vz[P], vz[N], difference * 1e3);

        if (bits[0]) begin
            for (int side = P; side <= N; side++)
                settle_nodes(side, bits & 11'b111_1111_1110, rail, below_x[side], below_z[side]);
            step = difference - (below_z[P] - below_z[N] + comparator_offset
                                 + x_coupling * (below_x[P] - below_x[N]));
            over_range = difference > step || difference <= -step;
        end

        cmp <= #(comparator_delay * 1e9) decision;
    end

    // transfer, for placing test inputs
    // C_X of a range seen from X, with the lower node hidden behind the bridge capacitor
    function automatic real range_capacitance(input int range);
        range_capacitance = 31 * c_select + c_x_wire + bridge[P] - bridge[P] ** 2 / lower_capacitance(P);
        for (int i = 0; i < range; i++) range_capacitance += unary[P][i] + c_unary_top;
        for (int k = 5; k < 11; k++) range_capacitance += binary[P][k];
    endfunction

    // The imbalance that moves DATA by 512 at a range, from the unit of the upper array and the
    // buffered divider, without the buffer's offset or the rail kick.
    function automatic real full_scale(input int range);
        real unit;

        unit = 0.0;
        for (int k = 5; k < 11; k++) unit += binary[P][k] / 33.0;
        full_scale = 32.0 * buffer_gain * ratio() * unit / range_capacitance(range);
    endfunction

    // Z_P - Z_N for one LSB: the X step, shared with the C_S and Z load that Connect adds
    function automatic real comparator_lsb(input int range, input real excitation);
        real cx, cs, shared;

        cx = range_capacitance(range);
        cs = hold[P];
        shared = c_y + cs * c_z / (cs + c_z);
        comparator_lsb = full_scale(range) * excitation / 512.0 * cs / (cs + c_z) * cx / (cx + shared);
    endfunction

endmodule
