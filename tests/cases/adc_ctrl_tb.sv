// Calibration of adc_ctrl against a behavioural converter with made-up offsets.

`timescale 1ns / 1ps

module adc_ctrl_tb;

    localparam real PERIOD = 6.25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] fine;
    logic [4:0]  coarse = '0;
    logic [5:0]  dout;
    logic        done, cal, calc, dec;
    logic [15:0] sel;
    logic [63:0] trim, ctrim;

    adc_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Offsets in steps of each trim, one a line: sixteen comparators, then sixteen pairs.
    // A comparator's threshold is offset + (code - 8) steps. A crossing sits at
    // offset + (code - 7.5) pair steps from its tap, plus the residual of the comparator
    // on that folder's output, taken at a quarter of a pair step per comparator step.
    real comparator_offset[16];
    real pair_offset[16];

    initial begin
        int file, status;
        file = $fopen(`OFFSETS, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", `OFFSETS);
        for (int i = 0; i < 16; i++)
            status = $fscanf(file, "%f\n", comparator_offset[i]);
        for (int i = 0; i < 16; i++)
            if ($fscanf(file, "%f\n", pair_offset[i]) != 1)
                $fatal(1, "%s: fewer than 32 offsets", `OFFSETS);
        $fclose(file);
    end

    // The hold that starts at an edge still holds the taps selected before it.
    logic [15:0] held_sel = '0;
    always @(posedge clk) held_sel <= sel;

    function automatic real threshold(int r);
        return comparator_offset[r] + real'(int'(ctrim[4*r +: 4])) - 8.0;
    endfunction

    // the fine bits that the analog side returns for the controller's present outputs
    always_comb begin
        for (int r = 0; r < 16; r++) begin
            if (calc) begin
                // gates tied, half-step down
                fine[r] = threshold(r) - 0.5 < 0.0;
            end else begin
                fine[r] = 1'b0;
                for (int n = 0; n < 16; n++) begin
                    if (held_sel[n] && r == 4 * (n % 4) + 2) begin
                        real crossing;
                        crossing = pair_offset[n] + real'(int'(trim[4*n +: 4])) - 7.5
                                   + 0.25 * threshold(r) - (dec ? 0.5 : 0.0);
                        // pairs 0 and 2 of a folder rise, 1 and 3 fall
                        fine[r] = ((n / 4) % 2 == 0) ? crossing < 0.0 : crossing > 0.0;
                    end
                end
            end
        end
    end

    int cycles = 0;
    initial begin
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        while (!done && cycles < 200) begin
            @(posedge clk);
            #1 cycles++;
        end
        $display("done_cycles %0d", cycles);
        for (int r = 0; r < 16; r++)
            $display("comparator %0d code %0d", r, ctrim[4*r +: 4]);
        for (int n = 0; n < 16; n++)
            $display("pair %0d code %0d", n, trim[4*n +: 4]);
        $display("cal %0b calc %0b dec %0b sel %h", cal, calc, dec, sel);
        $finish;
    end

endmodule
