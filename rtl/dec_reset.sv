// Reset test of the sinc3 decimator (rtl/sinc3.sv) in Icarus (-g2012; rtl/dec_reset.sh).
// Every register starts unknown (the clock runs two edges with rst_n high and bs unknown), then:
// rst_n low for 4 clocks with bs unknown, released between edges, 64 x 20 random bits; rst_n low
// again for 3 clocks after those bits, 64 x 10 bits; rst_n pulsed low between two edges, 64 x 10 bits.
// From the first edge with rst_n low to the end, dout and dvalid are sampled 1 time unit after
// every clock edge, rising and falling; each x or z bit counts as one unknown. Before the first
// reset, every output bit must be unknown, or the test stops with an error.
// Prints unknowns = N and cycles = M (rising edges sampled).
`timescale 1ns / 1ps
module dec_reset;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'bx;
    logic [18:0] dout;
    logic        dvalid;
    int          unknowns = 0;
    int          cycles = 0;
    bit          counting = 1'b0;
    int unsigned s = 32'd12345;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #76.923 clk = ~clk;   // 6.5 MHz

    function automatic int unknown_bits();
        int u = 0;
        for (int k = 0; k < 19; k++) if (dout[k] === 1'bx || dout[k] === 1'bz) u++;
        if (dvalid === 1'bx || dvalid === 1'bz) u++;
        return u;
    endfunction

    always @(posedge clk) if (counting) begin
        #1;
        unknowns += unknown_bits();
        cycles++;
    end
    always @(negedge clk) if (counting) begin
        #1;
        unknowns += unknown_bits();
    end

    function automatic bit next_bit();
        s ^= s << 13;
        s ^= s >> 17;
        s ^= s << 5;
        return s[7];
    endfunction

    task automatic drive(int n);     // bs changes after each falling edge
        repeat (n) begin
            @(negedge clk);
            #2 bs = next_bit();
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk);
        if (unknown_bits() != 20) $fatal(1, "dec_reset: outputs known before reset");
        #2 rst_n = 1'b0;
        counting = 1'b1;
        repeat (4) @(negedge clk);
        #2 rst_n = 1'b1;
        bs = next_bit();
        drive(64 * 20);
        #2 rst_n = 1'b0;
        bs = 1'bx;
        repeat (3) @(negedge clk);
        #2 rst_n = 1'b1;
        bs = next_bit();
        drive(64 * 10);
        @(posedge clk);
        #30 rst_n = 1'b0;            // a pulse between two edges
        #30 rst_n = 1'b1;
        drive(64 * 10);
        @(posedge clk);
        #5;
        counting = 1'b0;
        $display("unknowns = %0d", unknowns);
        $display("cycles = %0d", cycles);
        if (cycles == 0) $fatal(1, "dec_reset: no cycle sampled");
        $finish;
    end
endmodule
