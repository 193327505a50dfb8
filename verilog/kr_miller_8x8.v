// kr_miller_8x8 behavioural model
`timescale 1ns / 1ps

// Write with BL and BLB at complementary levels, read with both released to z before the word line rises
module kr_miller_8x8 (
    inout wire BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7,
    inout wire BLB0, BLB1, BLB2, BLB3, BLB4, BLB5, BLB6, BLB7,
    input wire WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7,
    inout wire VDD, VSS
);

    wire [7:0] bl = {BL7, BL6, BL5, BL4, BL3, BL2, BL1, BL0};
    wire [7:0] blb = {BLB7, BLB6, BLB5, BLB4, BLB3, BLB2, BLB1, BLB0};
    wire [7:0] wl = {WL7, WL6, WL5, WL4, WL3, WL2, WL1, WL0};
    wire powered = VDD === 1'b1 && VSS === 1'b0;

    // Q of each cell, bits[row][column]
    reg [7:0] bits [0:7];

    // columns read in this word-line pulse, and what the model drives on them
    reg [7:0] reading = 8'b0;
    reg [7:0] out_bl = 8'b0;
    reg [7:0] out_blb = 8'b0;
    reg idle = 1'b1;

    assign BL0 = reading[0] ? out_bl[0] : 1'bz;
    assign BL1 = reading[1] ? out_bl[1] : 1'bz;
    assign BL2 = reading[2] ? out_bl[2] : 1'bz;
    assign BL3 = reading[3] ? out_bl[3] : 1'bz;
    assign BL4 = reading[4] ? out_bl[4] : 1'bz;
    assign BL5 = reading[5] ? out_bl[5] : 1'bz;
    assign BL6 = reading[6] ? out_bl[6] : 1'bz;
    assign BL7 = reading[7] ? out_bl[7] : 1'bz;
    assign BLB0 = reading[0] ? out_blb[0] : 1'bz;
    assign BLB1 = reading[1] ? out_blb[1] : 1'bz;
    assign BLB2 = reading[2] ? out_blb[2] : 1'bz;
    assign BLB3 = reading[3] ? out_blb[3] : 1'bz;
    assign BLB4 = reading[4] ? out_blb[4] : 1'bz;
    assign BLB5 = reading[5] ? out_blb[5] : 1'bz;
    assign BLB6 = reading[6] ? out_blb[6] : 1'bz;
    assign BLB7 = reading[7] ? out_blb[7] : 1'bz;

    integer row, column, raised;
    reg value;

    // the bit that a driven pair writes: x for both lines high, both low, or either unknown
    function written(input line, input line_bar);
        if (line === 1'b1 && line_bar === 1'b0)
            written = 1'b1;
        else if (line === 1'b0 && line_bar === 1'b1)
            written = 1'b0;
        else
            written = 1'bx;
    endfunction

    always @(wl or bl or blb or powered) begin
        raised = 0;
        for (row = 0; row < 8; row = row + 1)
            if (wl[row] === 1'b1)
                raised = raised + 1;

        if (!powered || ^wl === 1'bx) begin
            // Lose every bit without a supply or with a word line neither high nor low
            for (row = 0; row < 8; row = row + 1)
                bits[row] = 8'bx;
            out_bl = 8'bx;
            out_blb = 8'bx;
            idle = 1'b0;
        end else if (raised == 0) begin
            reading = 8'b0;
            idle = 1'b1;
        end else begin
            // Read the columns whose lines were both released as the first word line rose
            if (idle) begin
                for (column = 0; column < 8; column = column + 1)
                    reading[column] = bl[column] === 1'bz && blb[column] === 1'bz;
                idle = 1'b0;
            end

            // Two rows on one line pair fight, so both lose their bits and the lines read x
            for (column = 0; column < 8; column = column + 1) begin
                if (reading[column]) begin
                    value = 1'bx;
                    for (row = 0; row < 8; row = row + 1)
                        if (wl[row] === 1'b1)
                            value = raised == 1 ? bits[row][column] : 1'bx;
                    if (raised > 1)
                        for (row = 0; row < 8; row = row + 1)
                            if (wl[row] === 1'b1)
                                bits[row][column] = 1'bx;
                    out_bl[column] = value;
                    out_blb[column] = ~value;
                end else if (bl[column] !== 1'bz || blb[column] !== 1'bz) begin
                    value = raised == 1 ? written(bl[column], blb[column]) : 1'bx;
                    for (row = 0; row < 8; row = row + 1)
                        if (wl[row] === 1'b1)
                            bits[row][column] = value;
                end
            end
        end
    end

endmodule
