// Testbench that trims samples of the model at 27 C, then reads vref against code and temperature.
`timescale 1ns / 1ps

`ifndef MODEL_FIT
`define MODEL_FIT
`endif

module model_tb;

    real        vdd = 1.8;
    real        temp = 27.0;
    real        atest = 0.7;
    real        iload = 0.0;
    logic       test_en = 1'b1;
    logic       test_sel = 1'b0;
    logic       tclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       shift_en = 1'b0;
    logic [5:0] trim = '0;
    real        vref;
    logic       sdo;
    logic       done;

    wander_volt #(`MODEL_FIT) dut (
        .vdd      (vdd),
        .temp     (temp),
        .atest    (atest),
        .iload    (iload),
        .test_en  (test_en),
        .test_sel (test_sel),
        .tclk     (tclk),
        .rst_n    (rst_n),
        .shift_en (shift_en),
        .trim     (trim),
        .vref     (vref),
        .sdo      (sdo),
        .done     (done)
    );

    always #250us tclk = ~tclk;  // 2 kHz

    // TRIM
    // The production sequence: test mode, reset, search, readout on sdo, and the
    // word written to the trim pins for normal mode.
    task automatic trim_sample(output logic [5:0] word);
        test_en = 1'b1;
        @(negedge tclk);
        rst_n = 1'b0;
        @(negedge tclk);
        rst_n = 1'b1;
        wait (done === 1'b1);

        @(negedge tclk);
        shift_en = 1'b1;
        repeat (6) begin
            @(posedge tclk);
            word = {word[4:0], sdo};
        end
        @(negedge tclk);
        shift_en = 1'b0;
        trim = word;
        @(negedge tclk);
        test_en = 1'b0;
        #2ms;
    endtask

    string      path;
    int         file;
    int         index;
    int         read;
    real        a0, b0, cmp_offset;
    real        delta_a, delta_b, delta_offset;
    logic [5:0] word;
    real        sweep_temps[3] = '{0.0, 27.0, 70.0};

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("target=%f", atest));
        if (!$value$plusargs("samples=%s", path)) begin
            $display("FATAL no +samples= file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FATAL cannot open %s", path);
            $finish;
        end
        a0 = dut.a0;
        b0 = dut.b0;
        cmp_offset = dut.cmp_offset;

        // NOMINAL MODEL, EVERY CODE
        if ($test$plusargs("table"))
            for (int code = 0; code < 64; code++)
                for (int celsius = 0; celsius <= 70; celsius += 5)
                    $display("table %0d %0d %.7f", code, celsius, dut.core_voltage(code, celsius) + dut.buffer_offset(celsius));

        // SAMPLES
        index = 0;
        forever begin
            read = $fscanf(file, "%f %f %f\n", delta_a, delta_b, delta_offset);
            if (read != 3)
                break;
            dut.a0 = a0 + delta_a;
            dut.b0 = b0 + delta_b;
            dut.cmp_offset = cmp_offset + delta_offset;
            temp = 27.0;
            trim_sample(word);
            if ($isunknown(word)) begin
                $display("FATAL sample %0d: the code read back is unknown", index);
                $finish;
            end
            $display("sample %0d code %0d vref %.7f", index, word, vref);
            for (int celsius = 0; celsius <= 70; celsius += 5)
                $display("sample %0d temp %0d vref %.7f", index, celsius,
                         dut.core_voltage(word, celsius) + dut.buffer_offset(celsius));
            index++;
        end
        $display("samples %0d", index);

        // NOMINAL MODEL, CODE SWEEP IN NORMAL MODE
        // Each code goes through the trim pins, the bypass timer and the buffer, as on the chip.
        if ($test$plusargs("sweep")) begin
            dut.a0 = a0;
            dut.b0 = b0;
            dut.cmp_offset = cmp_offset;
            foreach (sweep_temps[k]) begin
                temp = sweep_temps[k];
                for (int code = 0; code < 64; code++) begin
                    trim = code;
                    #1ms;
                    $display("sweep %0.1f %0d %.7f", temp, code, vref);
                end
            end
        end
        $finish;
    end

endmodule
