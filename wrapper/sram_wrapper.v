// The macro between registers: every input of both ports is registered in front of it and every dout bit is
// registered behind it, all on one clock, so that a timing tool sees each of the macro's arcs and checks once.
module sram_wrapper (
    input clk,
    input [7:0] addr0_d,
    input [31:0] din0_d,
    input csb0_d,
    input web0_d,
    input [3:0] wmask0_d,
    input [7:0] addr1_d,
    input csb1_d,
    output reg [31:0] dout0_q,
    output reg [31:0] dout1_q
);

    reg [7:0] addr0;
    reg [31:0] din0;
    reg csb0;
    reg web0;
    reg [3:0] wmask0;
    reg [7:0] addr1;
    reg csb1;
    wire [31:0] dout0;
    wire [31:0] dout1;

    always @(posedge clk) begin
        addr0 <= addr0_d;
        din0 <= din0_d;
        csb0 <= csb0_d;
        web0 <= web0_d;
        wmask0 <= wmask0_d;
        addr1 <= addr1_d;
        csb1 <= csb1_d;
        dout0_q <= dout0;
        dout1_q <= dout1;
    end

    sky130_sram_1kbyte_1rw1r_32x256_8 sram (
        .clk0(clk), .csb0(csb0), .web0(web0), .wmask0(wmask0), .addr0(addr0), .din0(din0), .dout0(dout0),
        .clk1(clk), .csb1(csb1), .addr1(addr1), .dout1(dout1)
    );

endmodule
