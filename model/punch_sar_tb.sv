// punch-sar sine and ramp testbench on the model

`timescale 1ns/1ps

module punch_sar_tb;

    // Conditions from plusargs
    real vdd, vref, cm_pos, amplitude_dbfs, overrange, period;
    int  samples, cycles, settle;
    bit  ramp;
    string codes_path, inputs_path;

    // Pins
    real vinp, vinn, vref_pin;
    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, mode = 1'b0;
    logic dvalid;
    logic [7:0] dout;

    punch_sar_adc adc (
        .VINP(vinp), .VINN(vinn), .VREF(vref_pin),
        .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode), .DOUT(dout), .DVALID(dvalid)
    );

    // Read a required real plusarg
    function automatic real required(input string name);
        real number;
        if (!$value$plusargs({name, "=%f"}, number))
            $fatal(1, "punch_sar_tb: no +%s= given", name);
        return number;
    endfunction

    real vcm, amplitude, frequency, span, duration, sampled;
    int  file, inputs_file = 0, written = 0, seen = 0;

    // Differential input at time now, in ns
    task automatic apply_input();
        real phase, vid;
        if (ramp) begin
            vid = -span + 2.0 * span * $realtime / duration;
            if (vid > span) vid = span;
        end else begin
            phase = 2.0 * 3.14159265358979 * frequency * $realtime;
            vid = amplitude * $sin(phase);
        end
        vinp = vcm + vid / 2.0;
        vinn = vcm - vid / 2.0;
    endtask

    initial begin
        vdd = required("vdd");
        vref = required("vref");
        cm_pos = required("cm_pos");
        samples = int'(required("samples"));
        settle = int'(required("settle"));
        ramp = $test$plusargs("ramp");
        if (ramp) begin
            overrange = required("overrange");
        end else begin
            amplitude_dbfs = required("amplitude_dbfs");
            cycles = int'(required("cycles"));
        end
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "punch_sar_tb: no +codes=FILE given");

        // Coherent sine at cycles/samples of the conversion rate, or a ramp, fast mode
        period = 500.0;
        vcm = 0.25 + cm_pos * (vdd - 0.5);
        amplitude = vref * $pow(10.0, amplitude_dbfs / 20.0);
        frequency = cycles * 1.0 / samples / (10.0 * period);
        span = (1.0 + overrange) * vref;
        duration = (samples + settle + 1) * 10.0 * period;
        vref_pin = vref;
        apply_input();
        if (ramp)
            $display("punch_sar_tb: %0d samples, ramp from %.4f V to %.4f V, common mode %.3f V",
                     samples, -span, span, vcm);
        else
            $display("punch_sar_tb: %0d samples, %0d cycles, %.2f dBFS, common mode %.3f V",
                     samples, cycles, amplitude_dbfs, vcm);

        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "punch_sar_tb: cannot write %s", codes_path);

        // Open the optional file of sampled inputs, one a code
        if ($value$plusargs("inputs=%s", inputs_path)) begin
            inputs_file = $fopen(inputs_path, "w");
            if (inputs_file == 0) $fatal(1, "punch_sar_tb: cannot write %s", inputs_path);
        end

        #1 rst_n = 1'b0;
        #(period * 0.3) rst_n = 1'b1;
        #(period * 0.2) en = 1'b1;
    end

    // Clock, once the period is known
    initial begin
        wait (period > 0.0);
        forever #(period / 2.0) clk = ~clk;
    end

    // Move the input while the switches are on, every 10 ns
    always @(posedge adc.sample) begin
        while (adc.sample === 1'b1) begin
            apply_input();
            #10;
        end
        apply_input();
    end

    // Keep the differential input the switches open on
    always @(negedge adc.sample) sampled = vinp - vinn;

    // Collect codes at the hand-off
    always @(negedge clk) begin
        if (dvalid === 1'b1) begin
            if (^dout === 1'bx) $fatal(1, "punch_sar_tb: unknown code at %t", $realtime);
            seen++;
            if (seen > settle) begin
                $fdisplay(file, "%0d", dout);
                if (inputs_file != 0) $fdisplay(inputs_file, "%.7f", sampled);
                written++;
                if (written == samples) begin
                    $fclose(file);
                    if (inputs_file != 0) $fclose(inputs_file);
                    $display("punch_sar_tb: wrote %0d codes", written);
                    $finish;
                end
            end
        end
    end

endmodule
