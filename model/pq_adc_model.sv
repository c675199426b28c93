// Real-number model of the Posquant converter around the same pq_ctrl as the transistor level.
// Currents are in uA and times in ns. The input mirror, the reference bank, the DAC and the residue
// mirror are static linear equations with the gains and offsets that the block benches measure,
// and each comparator is a trip point with hysteresis and a decision delay that falls with the
// overdrive. Parameters are read from +pq_params=FILE, in which every name below must appear once.

`timescale 1ns / 1ps

module pq_adc_model (
    input  real        iin_ua,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] d,
    output logic       valid,
    output logic       soc,
    output logic       cal_done,
    output logic       cal_fail
);

    // input mirror: copy = gain * I + standing bias at zero input
    real copy_gain_c1, copy_gain_c2, copy_gain_c3, copy_gain_res;
    real copy_bias_c1_ua, copy_bias_c2_ua, copy_bias_c3_ua, copy_bias_res_ua;

    // reference bank: coarse references source, fine references sink, both with the bias
    real ref_c1_ua, ref_c2_ua, ref_c3_ua;
    real ref_f1_ua, ref_f2_ua, ref_f3_ua;
    real ical_ua;

    // residue DAC: B2 cell current linear in the trim code, B3 a fixed ratio of it
    real dac_unit_trim0_ua, dac_unit_per_trim_ua, dac_b3_ratio;

    // residue mirror: fine copy = gain * (ORES - IDAC) + offset
    real rm_gain_f1, rm_gain_f2, rm_gain_f3;
    real rm_offset_f1_ua, rm_offset_f2_ua, rm_offset_f3_ua;

    // comparators: trip at a net current into X of offset, decide in t0 + q / overdrive,
    // with the fine row's t0 and q (cmp_delay_*) and the coarse row's own (cmp_coarse_delay_*)
    real cmp_offset_c1_ua, cmp_offset_c2_ua, cmp_offset_c3_ua;
    real cmp_offset_f1_ua, cmp_offset_f2_ua, cmp_offset_f3_ua;
    real cmp_hysteresis_ua, cmp_delay_t0_ns, cmp_delay_q_ns_ua;
    real cmp_coarse_delay_t0_ns, cmp_coarse_delay_q_ns_ua;

    localparam int PARAMETERS = 35;

    // nominal values
    initial begin
        copy_gain_c1 = 1.0;  copy_gain_c2 = 1.0;  copy_gain_c3 = 1.0;  copy_gain_res = 1.0;
        copy_bias_c1_ua = 8.0;  copy_bias_c2_ua = 8.0;  copy_bias_c3_ua = 8.0;  copy_bias_res_ua = 8.0;
        ref_c1_ua = 24.0;  ref_c2_ua = 40.0;  ref_c3_ua = 56.0;
        ref_f1_ua = 12.0;  ref_f2_ua = 16.0;  ref_f3_ua = 20.0;
        ical_ua = 52.24;
        dac_unit_trim0_ua = 13.44;  dac_unit_per_trim_ua = 0.16;  dac_b3_ratio = 2.0;
        rm_gain_f1 = 1.0;  rm_gain_f2 = 1.0;  rm_gain_f3 = 1.0;
        rm_offset_f1_ua = 0.0;  rm_offset_f2_ua = 0.0;  rm_offset_f3_ua = 0.0;
        cmp_offset_c1_ua = 0.0;  cmp_offset_c2_ua = 0.0;  cmp_offset_c3_ua = 0.0;
        cmp_offset_f1_ua = 0.0;  cmp_offset_f2_ua = 0.0;  cmp_offset_f3_ua = 0.0;
        cmp_hysteresis_ua = 0.1;  cmp_delay_t0_ns = 3.0;  cmp_delay_q_ns_ua = 4.0;
        cmp_coarse_delay_t0_ns = 3.0;  cmp_coarse_delay_q_ns_ua = 4.0;
        load_parameters();
    end

    // parameter file
    // An unknown name, a repeated one or a missing one stops the run, so a bench can never
    // compare a model that silently fell back to its nominal values.
    task automatic load_parameters;
        string path, line, name;
        real value;
        int file, fields, count, index;
        bit [PARAMETERS-1:0] seen;

        if (!$value$plusargs("pq_params=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pq_adc_model: cannot open %s", path);
        count = 0;
        seen = '0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s = %f", name, value);
            if (fields != 2) $fatal(1, "pq_adc_model: %s: cannot read \"%s\"", path, line);
            set_parameter(name, value, index);
            if (seen[index]) $fatal(1, "pq_adc_model: %s: %s given twice", path, name);
            seen[index] = 1'b1;
            count++;
        end
        $fclose(file);
        if (count != PARAMETERS)
            $fatal(1, "pq_adc_model: %s gives %0d of the %0d parameters", path, count, PARAMETERS);
    endtask

    // Icarus compares strings reliably with ==, not in a case statement.
    task automatic set_parameter(input string name, input real value, output int index);
        index = 0;
        if (name == "copy_gain_c1") begin copy_gain_c1 = value; index = 0; end
        else if (name == "copy_gain_c2") begin copy_gain_c2 = value; index = 1; end
        else if (name == "copy_gain_c3") begin copy_gain_c3 = value; index = 2; end
        else if (name == "copy_gain_res") begin copy_gain_res = value; index = 3; end
        else if (name == "copy_bias_c1_ua") begin copy_bias_c1_ua = value; index = 4; end
        else if (name == "copy_bias_c2_ua") begin copy_bias_c2_ua = value; index = 5; end
        else if (name == "copy_bias_c3_ua") begin copy_bias_c3_ua = value; index = 6; end
        else if (name == "copy_bias_res_ua") begin copy_bias_res_ua = value; index = 7; end
        else if (name == "ref_c1_ua") begin ref_c1_ua = value; index = 8; end
        else if (name == "ref_c2_ua") begin ref_c2_ua = value; index = 9; end
        else if (name == "ref_c3_ua") begin ref_c3_ua = value; index = 10; end
        else if (name == "ref_f1_ua") begin ref_f1_ua = value; index = 11; end
        else if (name == "ref_f2_ua") begin ref_f2_ua = value; index = 12; end
        else if (name == "ref_f3_ua") begin ref_f3_ua = value; index = 13; end
        else if (name == "ical_ua") begin ical_ua = value; index = 14; end
        else if (name == "dac_unit_trim0_ua") begin dac_unit_trim0_ua = value; index = 15; end
        else if (name == "dac_unit_per_trim_ua") begin dac_unit_per_trim_ua = value; index = 16; end
        else if (name == "dac_b3_ratio") begin dac_b3_ratio = value; index = 17; end
        else if (name == "rm_gain_f1") begin rm_gain_f1 = value; index = 18; end
        else if (name == "rm_gain_f2") begin rm_gain_f2 = value; index = 19; end
        else if (name == "rm_gain_f3") begin rm_gain_f3 = value; index = 20; end
        else if (name == "rm_offset_f1_ua") begin rm_offset_f1_ua = value; index = 21; end
        else if (name == "rm_offset_f2_ua") begin rm_offset_f2_ua = value; index = 22; end
        else if (name == "rm_offset_f3_ua") begin rm_offset_f3_ua = value; index = 23; end
        else if (name == "cmp_offset_c1_ua") begin cmp_offset_c1_ua = value; index = 24; end
        else if (name == "cmp_offset_c2_ua") begin cmp_offset_c2_ua = value; index = 25; end
        else if (name == "cmp_offset_c3_ua") begin cmp_offset_c3_ua = value; index = 26; end
        else if (name == "cmp_offset_f1_ua") begin cmp_offset_f1_ua = value; index = 27; end
        else if (name == "cmp_offset_f2_ua") begin cmp_offset_f2_ua = value; index = 28; end
        else if (name == "cmp_offset_f3_ua") begin cmp_offset_f3_ua = value; index = 29; end
        else if (name == "cmp_hysteresis_ua") begin cmp_hysteresis_ua = value; index = 30; end
        else if (name == "cmp_delay_t0_ns") begin cmp_delay_t0_ns = value; index = 31; end
        else if (name == "cmp_delay_q_ns_ua") begin cmp_delay_q_ns_ua = value; index = 32; end
        else if (name == "cmp_coarse_delay_t0_ns") begin cmp_coarse_delay_t0_ns = value; index = 33; end
        else if (name == "cmp_coarse_delay_q_ns_ua") begin cmp_coarse_delay_q_ns_ua = value; index = 34; end
        else $fatal(1, "pq_adc_model: unknown parameter %s", name);
    endtask

    // control logic
    logic [2:0] out_coarse, out_fine;
    logic       dac_b3, dac_b2, calsel;
    logic [4:0] trim;

    pq_ctrl ctrl (
        .clk, .rst_n, .out_coarse, .out_fine, .dac_b3, .dac_b2, .trim, .calsel,
        .d, .valid, .soc, .cal_done, .cal_fail
    );

    // analog equations
    function automatic real dac_unit_ua(input logic [4:0] code);
        return dac_unit_trim0_ua + dac_unit_per_trim_ua * code;
    endfunction

    function automatic real dac_ua(input logic b3, input logic b2, input logic [4:0] code);
        return (dac_b3_ratio * b3 + b2) * dac_unit_ua(code);
    endfunction

    real mirror_ua, ores_ua, residue_ua;
    real net_c1_ua, net_c2_ua, net_c3_ua, net_f1_ua, net_f2_ua, net_f3_ua;

    // dac_unit_trim0_ua is in the list because benches set it between runs to try other DAC gains.
    always @(iin_ua or calsel or dac_b3 or dac_b2 or trim or dac_unit_trim0_ua) begin
        mirror_ua  = calsel ? ical_ua : iin_ua;
        ores_ua    = copy_gain_res * mirror_ua + copy_bias_res_ua;
        residue_ua = ores_ua - dac_ua(dac_b3, dac_b2, trim);

        net_c1_ua = ref_c1_ua - (copy_gain_c1 * mirror_ua + copy_bias_c1_ua) - cmp_offset_c1_ua;
        net_c2_ua = ref_c2_ua - (copy_gain_c2 * mirror_ua + copy_bias_c2_ua) - cmp_offset_c2_ua;
        net_c3_ua = ref_c3_ua - (copy_gain_c3 * mirror_ua + copy_bias_c3_ua) - cmp_offset_c3_ua;

        net_f1_ua = rm_gain_f1 * residue_ua + rm_offset_f1_ua - ref_f1_ua - cmp_offset_f1_ua;
        net_f2_ua = rm_gain_f2 * residue_ua + rm_offset_f2_ua - ref_f2_ua - cmp_offset_f2_ua;
        net_f3_ua = rm_gain_f3 * residue_ua + rm_offset_f3_ua - ref_f3_ua - cmp_offset_f3_ua;
    end

    // comparators, in the sign of pq_cmp (OUT high for net current into X above the trip point)
    pq_cmp_model coarse1 (.net_ua(net_c1_ua), .hysteresis_ua(cmp_hysteresis_ua),
        .delay_t0_ns(cmp_coarse_delay_t0_ns), .delay_q_ns_ua(cmp_coarse_delay_q_ns_ua), .out(out_coarse[0]));
    pq_cmp_model coarse2 (.net_ua(net_c2_ua), .hysteresis_ua(cmp_hysteresis_ua),
        .delay_t0_ns(cmp_coarse_delay_t0_ns), .delay_q_ns_ua(cmp_coarse_delay_q_ns_ua), .out(out_coarse[1]));
    pq_cmp_model coarse3 (.net_ua(net_c3_ua), .hysteresis_ua(cmp_hysteresis_ua),
        .delay_t0_ns(cmp_coarse_delay_t0_ns), .delay_q_ns_ua(cmp_coarse_delay_q_ns_ua), .out(out_coarse[2]));
    pq_cmp_model fine1 (.net_ua(net_f1_ua), .hysteresis_ua(cmp_hysteresis_ua),
        .delay_t0_ns(cmp_delay_t0_ns), .delay_q_ns_ua(cmp_delay_q_ns_ua), .out(out_fine[0]));
    pq_cmp_model fine2 (.net_ua(net_f2_ua), .hysteresis_ua(cmp_hysteresis_ua),
        .delay_t0_ns(cmp_delay_t0_ns), .delay_q_ns_ua(cmp_delay_q_ns_ua), .out(out_fine[1]));
    pq_cmp_model fine3 (.net_ua(net_f3_ua), .hysteresis_ua(cmp_hysteresis_ua),
        .delay_t0_ns(cmp_delay_t0_ns), .delay_q_ns_ua(cmp_delay_q_ns_ua), .out(out_fine[2]));

    // static transfer
    // Transition 4n + j (j = 1 to 3) is fine trip j with the DAC at coarse count n, and transition
    // 4n is coarse trip n, the same definition as the transistors' static thresholds.
    function automatic real coarse_transition_ua(input int n);
        case (n)
            1: return (ref_c1_ua - copy_bias_c1_ua - cmp_offset_c1_ua) / copy_gain_c1;
            2: return (ref_c2_ua - copy_bias_c2_ua - cmp_offset_c2_ua) / copy_gain_c2;
            default: return (ref_c3_ua - copy_bias_c3_ua - cmp_offset_c3_ua) / copy_gain_c3;
        endcase
    endfunction

    function automatic real fine_transition_ua(input int n, input int j);
        real residue_trip_ua;
        logic b3, b2;
        b3 = (n >= 2);
        b2 = (n == 1) || (n == 3);
        case (j)
            1: residue_trip_ua = (ref_f1_ua + cmp_offset_f1_ua - rm_offset_f1_ua) / rm_gain_f1;
            2: residue_trip_ua = (ref_f2_ua + cmp_offset_f2_ua - rm_offset_f2_ua) / rm_gain_f2;
            default: residue_trip_ua = (ref_f3_ua + cmp_offset_f3_ua - rm_offset_f3_ua) / rm_gain_f3;
        endcase
        return (residue_trip_ua + dac_ua(b3, b2, trim) - copy_bias_res_ua) / copy_gain_res;
    endfunction

    function automatic real transition_ua(input int k);
        if (k % 4 == 0) return coarse_transition_ua(k / 4);
        return fine_transition_ua(k / 4, k % 4);
    endfunction

    // full-code DAC current after trim minus 48 uA, in LSB
    function automatic real gain_error_lsb();
        return (dac_ua(1'b1, 1'b1, trim) - 48.0) / 4.0;
    endfunction

endmodule

module pq_cmp_model (
    input  real  net_ua,
    input  real  hysteresis_ua,
    input  real  delay_t0_ns,
    input  real  delay_q_ns_ua,
    output logic out
);

    // A later input change cancels a decision still under way, as the regenerating pair would.
    logic decided = 1'b0;
    int   serial = 0;

    initial out = 1'b0;

    task automatic settle(input int mine, input real delay_ns, input logic value);
        #(delay_ns);
        if (mine == serial) out = value;
    endtask

    real overdrive_ua;

    always @(net_ua) begin
        if (!decided && net_ua > hysteresis_ua / 2) decided = 1'b1;
        else if (decided && net_ua < -hysteresis_ua / 2) decided = 1'b0;
        overdrive_ua = (net_ua < 0 ? -net_ua : net_ua);
        if (overdrive_ua < 0.01) overdrive_ua = 0.01;
        serial = serial + 1;
        fork
            settle(serial, delay_t0_ns + delay_q_ns_ua / overdrive_ua, decided);
        join_none
    end

endmodule
