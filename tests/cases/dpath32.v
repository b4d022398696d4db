// dpath32: a small 32-bit CPU datapath written for this project (issue 23, "our library in real designs").
// An 8 x 32-bit register file (two read ports, one write port, r0 reads as zero), operand registers, a
// 32-bit ALU (add, sub, and, or, xor, nor, shift left / right logical / arithmetic by a 5-bit amount,
// set-less-than signed and unsigned, 16 x 16 -> 32 multiply, pass B) and a result register that writes
// back into the register file. Two stages: (1) read the register file into the operand registers,
// (2) ALU -> result register (and flags). One clock `clk`, active-low asynchronous reset `rst_n` on the
// pipeline registers (the register file itself has no reset, as a memory would not).
// Synthesizable Verilog-2005; every register-to-register path starts and ends at a flip-flop.
module dpath32 (
    input             clk,
    input             rst_n,
    // instruction fields, registered in stage 1
    input      [3:0]  op,        // ALU operation (see below)
    input      [2:0]  rs1,       // register file read address A
    input      [2:0]  rs2,       // register file read address B
    input      [2:0]  rd,        // write-back address
    input             use_imm,   // operand B = imm instead of the register file's port B
    input      [31:0] imm,
    input             wb_en,     // write the result of the instruction in stage 2 back to rd
    // external write port (loading the register file)
    input             ext_we,
    input      [2:0]  ext_addr,
    input      [31:0] ext_data,
    output reg [31:0] result,
    output reg        zero,
    output reg        neg,
    output reg        carry
);
    localparam OP_ADD = 4'd0, OP_SUB = 4'd1, OP_AND = 4'd2, OP_OR = 4'd3, OP_XOR = 4'd4, OP_NOR = 4'd5,
               OP_SLL = 4'd6, OP_SRL = 4'd7, OP_SRA = 4'd8, OP_SLT = 4'd9, OP_SLTU = 4'd10,
               OP_MUL = 4'd11, OP_PASSB = 4'd12;

    // ---- register file ----
    reg [31:0] r1, r2, r3, r4, r5, r6, r7;
    function [31:0] rf_read(input [2:0] a, input [31:0] x1, x2, x3, x4, x5, x6, x7);
        case (a)
            3'd1: rf_read = x1;  3'd2: rf_read = x2;  3'd3: rf_read = x3;  3'd4: rf_read = x4;
            3'd5: rf_read = x5;  3'd6: rf_read = x6;  3'd7: rf_read = x7;  default: rf_read = 32'd0;
        endcase
    endfunction
    wire [31:0] rf_a = rf_read(rs1, r1, r2, r3, r4, r5, r6, r7);
    wire [31:0] rf_b = rf_read(rs2, r1, r2, r3, r4, r5, r6, r7);

    // ---- stage 1: operand registers ----
    reg [31:0] a_q, b_q;
    reg [3:0]  op_q;
    reg [2:0]  rd_q;
    reg        wb_q;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= 32'd0; b_q <= 32'd0; op_q <= 4'd0; rd_q <= 3'd0; wb_q <= 1'b0;
        end else begin
            a_q <= rf_a;
            b_q <= use_imm ? imm : rf_b;
            op_q <= op; rd_q <= rd; wb_q <= wb_en;
        end
    end

    // ---- stage 2: ALU ----
    wire [32:0] sum  = {1'b0, a_q} + {1'b0, b_q};
    wire [32:0] diff = {1'b0, a_q} - {1'b0, b_q};
    wire [4:0]  sh   = b_q[4:0];
    wire        slt  = (a_q[31] ^ b_q[31]) ? a_q[31] : diff[31];
    wire [31:0] prod = a_q[15:0] * b_q[15:0];
    reg  [31:0] y;
    reg         c;
    always @(*) begin
        c = 1'b0;
        case (op_q)
            OP_ADD:   begin y = sum[31:0]; c = sum[32]; end
            OP_SUB:   begin y = diff[31:0]; c = diff[32]; end
            OP_AND:   y = a_q & b_q;
            OP_OR:    y = a_q | b_q;
            OP_XOR:   y = a_q ^ b_q;
            OP_NOR:   y = ~(a_q | b_q);
            OP_SLL:   y = a_q << sh;
            OP_SRL:   y = a_q >> sh;
            OP_SRA:   y = $signed(a_q) >>> sh;
            OP_SLT:   y = {31'd0, slt};
            OP_SLTU:  y = {31'd0, diff[32]};
            OP_MUL:   y = prod;
            OP_PASSB: y = b_q;
            default:  y = 32'd0;
        endcase
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= 32'd0; zero <= 1'b0; neg <= 1'b0; carry <= 1'b0;
        end else begin
            result <= y; zero <= (y == 32'd0); neg <= y[31]; carry <= c;
        end
    end

    // ---- write back (stage 2 result of the previous instruction, or the external port) ----
    reg wb_d;     // the result register holds the instruction of the previous cycle
    reg [2:0] rd_d;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin wb_d <= 1'b0; rd_d <= 3'd0; end
        else begin wb_d <= wb_q; rd_d <= rd_q; end
    end
    wire [31:0] wdata = ext_we ? ext_data : result;
    wire [2:0]  waddr = ext_we ? ext_addr : rd_d;
    wire        we    = ext_we | wb_d;
    always @(posedge clk) begin
        if (we && waddr == 3'd1) r1 <= wdata;
        if (we && waddr == 3'd2) r2 <= wdata;
        if (we && waddr == 3'd3) r3 <= wdata;
        if (we && waddr == 3'd4) r4 <= wdata;
        if (we && waddr == 3'd5) r5 <= wdata;
        if (we && waddr == 3'd6) r6 <= wdata;
        if (we && waddr == 3'd7) r7 <= wdata;
    end
endmodule
