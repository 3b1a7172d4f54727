// punch-sar DC testbench on the model: a list of differential inputs, one fast conversion each

`timescale 1ns/1ps

module punch_sar_dc_tb;

    // Conditions from plusargs
    real vdd, vref, cm_pos;
    string inputs_path, codes_path;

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
            $fatal(1, "punch_sar_dc_tb: no +%s= given", name);
        return number;
    endfunction

    // Fast mode, 2 MHz clock
    localparam real PERIOD = 500.0;

    real vcm;
    real levels [$];
    int  file, next = 0, written = 0;

    // Put differential input number index on the pins
    task automatic apply_input(input int index);
        vinp = vcm + levels[index] / 2.0;
        vinn = vcm - levels[index] / 2.0;
    endtask

    initial begin
        real level;
        int  status;
        vdd = required("vdd");
        vref = required("vref");
        cm_pos = required("cm_pos");
        if (!$value$plusargs("inputs=%s", inputs_path))
            $fatal(1, "punch_sar_dc_tb: no +inputs=FILE given");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "punch_sar_dc_tb: no +codes=FILE given");

        // One differential input in volts a line
        file = $fopen(inputs_path, "r");
        if (file == 0) $fatal(1, "punch_sar_dc_tb: cannot read %s", inputs_path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", level);
            if (status == 1) levels.push_back(level);
            else if (!$feof(file)) $fatal(1, "punch_sar_dc_tb: %s holds a line that is not a number", inputs_path);
        end
        $fclose(file);
        if (levels.size() == 0) $fatal(1, "punch_sar_dc_tb: %s holds no input", inputs_path);

        vcm = 0.25 + cm_pos * (vdd - 0.5);
        vref_pin = vref;
        apply_input(0);
        $display("punch_sar_dc_tb: %0d inputs, common mode %.3f V", levels.size(), vcm);

        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "punch_sar_dc_tb: cannot write %s", codes_path);

        #1 rst_n = 1'b0;
        #(PERIOD * 0.3) rst_n = 1'b1;
        #(PERIOD * 0.2) en = 1'b1;
    end

    always #(PERIOD / 2.0) clk = ~clk;

    // Collect each code at the hand-off and move to the next input, as the circuit bench does
    always @(posedge dvalid) begin
        #(PERIOD / 4.0);
        if (^dout === 1'bx) $fatal(1, "punch_sar_dc_tb: unknown code at %t", $realtime);
        $fdisplay(file, "%0d", dout);
        written++;
        if (written == levels.size()) begin
            $fclose(file);
            $display("punch_sar_dc_tb: wrote %0d codes", written);
            $finish;
        end
        apply_input(written);
    end

endmodule
