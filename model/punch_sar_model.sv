// punch-sar analog core model

`timescale 1ns/1ps

module punch_sar_model (
    input  real        VINP,
    input  real        VINN,
    input  real        VREF,
    input  logic       SAMPLE,
    input  logic       CLKC,
    input  logic       FAST,
    input  logic [7:0] REF_HP,
    input  logic [7:0] REF_HN,
    input  logic [7:0] REF_LP,
    input  logic [7:0] REF_LN,
    input  logic       REF_HPD,
    input  logic       REF_LND,
    output logic       Q,
    output logic       VALID
);

    // Copies, plates and stages
    localparam int HIGH_P = 0, HIGH_N = 1, LOW_P = 2, LOW_N = 3;
    localparam int PLATES = 9, DUMMY = 8;
    localparam int NAND3 = 0, NOR3 = 1;

    // Parameter file contents
    string names [0:255];
    real   values [0:255];
    int    count = 0;

    // Circuit parameters, seconds converted to ns
    real unit_capacitance, parasitic_capacitance, copy_capacitance;
    real weight [0:PLATES-1];
    real track_tau, dac_tau;
    real pedestal [0:3];
    real leakage [0:3];
    real residue_ref, residue_max;
    real delay_ref [0:1][0:1];
    real delay_slope [0:1][0:1];
    real offset [0:1][0:1];
    real noise [0:1][0:1];
    real never;

    // Sampler and DAC state
    real tracked [0:3];
    real held [0:3];
    real hold_start;
    bit  sampling = 1'b0;
    real input_p, input_n, input_time;
    real plate_start [0:3][0:PLATES-1];
    real plate_target [0:3][0:PLATES-1];
    real plate_time [0:3][0:PLATES-1];

    // Comparator state
    int  seed;
    int  evaluation = 0;
    real last_delay [0:1];
    real last_residue [0:1];

    // Look up one parameter, stopping on a missing name
    function automatic real value(input string name);
        for (int i = 0; i < count; i++)
            if (names[i] == name) return values[i];
        $fatal(1, "punch_sar_model: parameter %s missing from the parameter file", name);
        return 0.0;
    endfunction

    // Read the parameter file named by +parameters
    task automatic read_parameters();
        string path, line, name;
        real number;
        int file, fields;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "punch_sar_model: no +parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "punch_sar_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %f", name, number);
            if (fields != 2)
                $fatal(1, "punch_sar_model: cannot read line '%s' of %s", line, path);
            names[count] = name;
            values[count] = number;
            count++;
        end
        $fclose(file);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "punch_sar_model: no +seed=N given");
    endtask

    // Stage name as the parameter file spells it
    function automatic string stage_key(input int mode, input int stage);
        return {mode == 1 ? "fast_" : "lp_", stage == NAND3 ? "nand3" : "nor3"};
    endfunction

    // Bottom-plate voltage of one plate at time now, settling from its last switch
    function automatic real plate(input int copy, input int index, input real now);
        return plate_target[copy][index] + (plate_start[copy][index] - plate_target[copy][index])
               * $exp(-(now - plate_time[copy][index]) / dac_tau);
    endfunction

    // Top-plate voltage by charge conservation since the switch opened
    function automatic real top(input int copy, input real now);
        real sum = 0.0;
        for (int k = 0; k < PLATES; k++) sum += weight[k] * plate(copy, k, now);
        return held[copy] + sum + leakage[copy] * (now - hold_start);
    endfunction

    // Plate states the logic asks for, dummies included
    function automatic bit requested(input int copy, input int index);
        case (copy)
            HIGH_P: return index == DUMMY ? REF_HPD : REF_HP[index];
            HIGH_N: return index == DUMMY ? 1'b0 : REF_HN[index];
            LOW_P:  return index == DUMMY ? 1'b1 : REF_LP[index];
            default: return index == DUMMY ? REF_LND : REF_LN[index];
        endcase
    endfunction

    // Load the parameters
    initial begin
        string key;
        read_parameters();
        unit_capacitance = value("unit_capacitance");
        parasitic_capacitance = value("parasitic_capacitance");
        copy_capacitance = value("units_dummy") * unit_capacitance + parasitic_capacitance;
        for (int k = 0; k < 8; k++)
            copy_capacitance += value($sformatf("units_bit%0d", k)) * unit_capacitance;
        for (int k = 0; k < 8; k++)
            weight[k] = value($sformatf("units_bit%0d", k)) * unit_capacitance / copy_capacitance;
        weight[DUMMY] = value("units_dummy") * unit_capacitance / copy_capacitance;

        // Two copies share each 1 kohm source, each through its own switch
        track_tau = (2.0 * value("source_resistance") + value("sampler_resistance"))
                    * copy_capacitance * 1e9;
        dac_tau = value("dac_time_constant") * 1e9;
        pedestal[HIGH_P] = value("pedestal_high");
        pedestal[HIGH_N] = value("pedestal_high");
        pedestal[LOW_P] = value("pedestal_low");
        pedestal[LOW_N] = value("pedestal_low");
        leakage[HIGH_P] = value("leakage_high") * 1e-9;
        leakage[HIGH_N] = value("leakage_high") * 1e-9;
        leakage[LOW_P] = value("leakage_low") * 1e-9;
        leakage[LOW_N] = value("leakage_low") * 1e-9;

        residue_ref = value("residue_ref");
        residue_max = value("residue_max");
        never = value("no_decision") * 1e9;
        for (int mode = 0; mode < 2; mode++)
            for (int stage = 0; stage < 2; stage++) begin
                key = stage_key(mode, stage);
                delay_ref[mode][stage] = value({"delay_ref_", key}) * 1e9;
                delay_slope[mode][stage] = value({"delay_slope_", key}) * 1e9;
                offset[mode][stage] = value({"offset_", key});
                noise[mode][stage] = value({"noise_", key});
            end

        // A bench that checks the logic rather than the analog blocks may leave the noise out
        if ($test$plusargs("noiseless")) begin
            $display("punch_sar_model: comparator noise left out (+noiseless)");
            for (int mode = 0; mode < 2; mode++)
                for (int stage = 0; stage < 2; stage++)
                    noise[mode][stage] = 0.0;
        end

        for (int copy = 0; copy < 4; copy++) begin
            tracked[copy] = 0.0;
            held[copy] = 0.0;
            for (int k = 0; k < PLATES; k++) begin
                plate_start[copy][k] = 0.0;
                plate_target[copy][k] = 0.0;
                plate_time[copy][k] = 0.0;
            end
        end
        hold_start = 0.0;
        input_p = 0.0;
        input_n = 0.0;
        input_time = 0.0;
        Q = 1'b0;
        VALID = 1'b0;
    end

    // Track the input through source and switch, holding each input value until it changes.
    // The hold is taken here too, so that it always sees the tracked value of this instant.
    always @(VINP or VINN or SAMPLE) begin
        real now, decay, sum;
        now = $realtime;
        decay = $exp(-(now - input_time) / track_tau);
        if (sampling) begin
            tracked[HIGH_P] = input_p + (tracked[HIGH_P] - input_p) * decay;
            tracked[LOW_P] = input_p + (tracked[LOW_P] - input_p) * decay;
            tracked[HIGH_N] = input_n + (tracked[HIGH_N] - input_n) * decay;
            tracked[LOW_N] = input_n + (tracked[LOW_N] - input_n) * decay;
        end

        // Open the switches and keep the charge
        if (sampling && !SAMPLE) begin
            for (int copy = 0; copy < 4; copy++) begin
                sum = 0.0;
                for (int k = 0; k < PLATES; k++) sum += weight[k] * plate(copy, k, now);
                held[copy] = tracked[copy] + pedestal[copy] - sum;
            end
            hold_start = now;
        end

        // Close the switches on what the top plates hold
        if (!sampling && SAMPLE) begin
            for (int copy = 0; copy < 4; copy++) tracked[copy] = top(copy, now);
        end

        sampling = SAMPLE === 1'b1;
        input_p = VINP;
        input_n = VINN;
        input_time = now;
    end

    // Move the bottom plates, each settling from where it stands
    always @(REF_HP or REF_HN or REF_LP or REF_LN or REF_HPD or REF_LND) begin
        real now, target;
        now = $realtime;
        for (int copy = 0; copy < 4; copy++)
            for (int k = 0; k < PLATES; k++) begin
                target = requested(copy, k) ? VREF : 0.0;
                if (target != plate_target[copy][k]) begin
                    plate_start[copy][k] = plate(copy, k, now);
                    plate_target[copy][k] = target;
                    plate_time[copy][k] = now;
                end
            end
    end

    // Delay of one stage against its residue, including offset and noise
    function automatic real stage_delay(input int mode, input int stage, input real residue);
        real magnitude;
        if (delay_ref[mode][stage] >= never) return never;
        magnitude = residue < 0.0 ? -residue : residue;
        if (magnitude < 1e-12) magnitude = 1e-12;

        // Hold the delay beyond the largest residue timed, where the fit would run negative
        if (magnitude > residue_max) magnitude = residue_max;
        return delay_ref[mode][stage] + delay_slope[mode][stage] * $ln(residue_ref / magnitude);
    endfunction

    // Evaluate while CLKC is high. The first stage to report sets the latch
    always @(posedge CLKC) begin
        int mode, winner, this_evaluation;
        real now, first;
        now = $realtime;
        mode = FAST ? 1 : 0;
        evaluation++;
        this_evaluation = evaluation;
        last_residue[NAND3] = top(HIGH_P, now) - top(HIGH_N, now) + offset[mode][NAND3]
                              + noise[mode][NAND3] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        last_residue[NOR3] = top(LOW_P, now) - top(LOW_N, now) + offset[mode][NOR3]
                             + noise[mode][NOR3] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        last_delay[NAND3] = stage_delay(mode, NAND3, last_residue[NAND3]);
        last_delay[NOR3] = stage_delay(mode, NOR3, last_residue[NOR3]);
        winner = last_delay[NOR3] < last_delay[NAND3] ? NOR3 : NAND3;
        first = last_delay[winner];

        // Report unless precharge comes first
        if (first < never) begin
            fork
                #(first);
                @(negedge CLKC);
            join_any
            disable fork;
            if (CLKC && evaluation == this_evaluation) begin
                Q = last_residue[winner] > 0.0;
                VALID = 1'b1;
            end
        end
    end

    // Precharge
    always @(negedge CLKC) VALID = 1'b0;

endmodule
