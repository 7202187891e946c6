// Calibration controller, fine encoder and coarse-fine alignment of the converter.
// After reset CALC ties every fine comparator's gates together and four decisions set
// all sixteen comparator trims at once. The pair search then selects each crossing's
// taps, waits a cycle and decides MSB first with DEC asserted, in two passes (three bits
// for crossings 0 to 11 and four for 12 to 15, then the last bit of 0 to 11), and DONE
// rises 99 cycles after reset release. Conversion runs all the time, with DOUT two
// cycles after its sample; reset is synchronous, so the clock must run while RST_N is low.

`timescale 1ns / 1ps

module adc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic [4:0]  coarse,
    output logic [5:0]  dout,
    output logic        done,
    output logic        cal,
    output logic        calc,
    output logic [15:0] sel,
    output logic        dec,
    output logic [63:0] trim,
    output logic [63:0] ctrim
);

    localparam logic [3:0] MID_CODE = 4'b1000;

    typedef enum logic [2:0] {START, SETTLE, COMPARATORS, FIRST_PASS, SECOND_PASS, FINISH, IDLE} stage_t;

    stage_t     stage;
    logic [3:0] crossing;
    logic [2:0] step;

    // The vectors are rewritten through masks because Icarus under d_cosim hangs on an
    // indexed nonblocking write.

    // comparator trims, all sixteen at once
    wire [3:0] comparator_bit  = 4'b1000 >> step[1:0];
    wire       comparator_last = step[1:0] == 2'd3;
    wire [63:0] ctrim_next;

    for (genvar r = 0; r < 16; r++) begin : comparator_search
        wire [3:0] code = ctrim[4*r +: 4];
        wire [3:0] kept = fine[r] ? code : code & ~comparator_bit;
        assign ctrim_next[4*r +: 4] = comparator_last ? kept : kept | (comparator_bit >> 1);
    end

    // pair trims, one crossing at a time
    wire [3:0] fine_index = {crossing[1:0], 2'b10};
    wire       falling    = crossing[2];
    wire       raise      = fine[fine_index] ^ falling;
    wire [5:0] trim_base  = {crossing, 2'b00};
    wire [3:0] code       = 4'(trim >> trim_base);
    wire [2:0] decisions  = crossing >= 4'd12 ? 3'd4 : 3'd3;

    wire [3:0] decided    = stage == SECOND_PASS ? 4'b0001 : 4'b1000 >> (step - 3'd1);
    wire       last       = stage == SECOND_PASS || step == 3'd4;
    wire [3:0] kept       = raise ? code : code & ~decided;
    wire [3:0] next_code  = last ? kept : kept | (decided >> 1);
    wire [63:0] trim_next = (trim & ~(64'hF << trim_base)) | (64'(next_code) << trim_base);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            stage    <= START;
            crossing <= '0;
            step     <= '0;
            cal      <= 1'b1;
            calc     <= 1'b0;
            done     <= 1'b0;
            dec      <= 1'b1;
            sel      <= 16'h0001;
            trim     <= {16{MID_CODE}};
            ctrim    <= {16{MID_CODE}};
        end else begin
            case (stage)
                START: begin
                    calc  <= 1'b1;
                    stage <= SETTLE;
                end

                SETTLE:
                    stage <= COMPARATORS;

                COMPARATORS: begin
                    ctrim <= ctrim_next;
                    if (comparator_last) begin
                        calc  <= 1'b0;
                        step  <= '0;
                        stage <= FIRST_PASS;
                    end else begin
                        step <= step + 3'd1;
                    end
                end

                FIRST_PASS: begin
                    if (step == 3'd0) begin
                        step <= 3'd1;
                    end else begin
                        trim <= trim_next;
                        if (step == decisions) begin
                            step     <= '0;
                            crossing <= crossing + 4'd1;
                            sel      <= {sel[14:0], sel[15]};
                            if (crossing == 4'd15)
                                stage <= SECOND_PASS;
                        end else begin
                            step <= step + 3'd1;
                        end
                    end
                end

                SECOND_PASS: begin
                    if (step == 3'd0) begin
                        step <= 3'd1;
                    end else begin
                        trim     <= trim_next;
                        step     <= '0;
                        crossing <= crossing + 4'd1;
                        sel      <= {sel[14:0], 1'b0};
                        if (crossing == 4'd11) begin
                            cal   <= 1'b0;
                            dec   <= 1'b0;
                            sel   <= '0;
                            stage <= FINISH;
                        end
                    end
                end

                // The hold that starts here is the first to hold the input again.
                FINISH: begin
                    done  <= 1'b1;
                    stage <= IDLE;
                end

                default: ;
            endcase
        end
    end

    // conversion pipeline
    logic [15:0] fine_q;
    logic [4:0]  coarse_q;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            fine_q   <= '0;
            coarse_q <= '0;
            dout     <= '0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
            dout     <= align(fine_position(fine_q), coarse_q);
        end
    end

    // Position of the input within two folds, 0 to 31. Comparator r switches at
    // boundaries r, r + 16, r + 32 ... Below the range comparators 14, 15, 0 and 1
    // read one and the rest zero, so from boundary 2 on the bits fill upwards from
    // bit 2 over one fold and empty from bit 2 upwards over the next. We rotate the
    // word to start at bit 2, count, and add the two back.
    function automatic logic [4:0] fine_position(input logic [15:0] bits);
        logic [15:0] rotated;
        logic [4:0]  ones;
        rotated = {bits[1:0], bits[15:2]};
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + 5'(rotated[i]);
        if (rotated[0])
            return ones + 5'd1;
        return 5'd1 - ones;
    endfunction

    // Bits 2 to 0 of the coarse word are a thermometer that gives the fold. Where its
    // parity disagrees with the fine position's, a coarse comparator sits on the wrong
    // side of a fold edge, and the fine position says which side is right. Bit 3 is set
    // above boundary 66 and bit 4 above boundary -2.
    function automatic logic [5:0] align(input logic [4:0] position, input logic [4:0] thermometer);
        logic [1:0] fold;
        if (!thermometer[4])
            return 6'd0;
        if (thermometer[3])
            return 6'd63;
        fold = 2'(thermometer[0]) + 2'(thermometer[1]) + 2'(thermometer[2]);
        if (position[4] != fold[0]) begin
            if (position[3]) begin
                if (fold == 2'd0)
                    return 6'd0;
                fold = fold - 2'd1;
            end else begin
                if (fold == 2'd3)
                    return 6'd63;
                fold = fold + 2'd1;
            end
        end
        return {fold, position[3:0]};
    endfunction

endmodule
