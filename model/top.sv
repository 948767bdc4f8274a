// The loop model's run: the input u(t), the loop (model/loop.sv), the sinc3 decimator (rtl/sinc3.sv) on
// the bitstream, and the files.
//   +params=FILE   parameters (model/loop_params.sv); without it, the ideal loop
//   +bits=FILE     the bitstream: one '0'/'1' a clock, the bit at the DACs read at each CLK rising
//   +words=FILE    the decimator's words, one decimal number a line, each dout at dvalid
//   +trace=FILE    every step: t, u + n, vs1, x1, vs2, x2, y, id1, bs, ovl (short runs)
//   +noise=FILE    n(t), one number a clock, or the mean over +noise_avg=M clocks a line
//   +noloop        the noise source alone: the analog loop is not stepped
// At the end it prints x1_pk, x2_pk (V, peaks of |x1| and |x2|) and ovl_clocks.
// SV time only orders the events; the loop keeps its own time, t = k / fclk at the k-th CLK rising.
module top;
    import loop_params::param;

    logic        clk, rst_n, run;
    real         vin_dc, vin_amp, vin_f;
    logic        bs, ovl;
    real         noise, x1_pk, x2_pk;
    int          ovl_clocks;
    logic [18:0] dout;
    logic        dvalid;

    loop u_loop (.clk, .run, .vin_dc, .vin_amp, .vin_f, .bs, .ovl, .noise, .x1_pk, .x2_pk, .ovl_clocks);
    sinc3 u_dec (.clk, .rst_n, .bs, .dout, .dvalid);

    longint nclk, k;
    int     bits_fd, words_fd, noise_fd, noise_avg, noise_n;
    real    half_ns, noise_sum;

    function automatic int open_out(string plusarg);
        string file;
        int fd;
        if (!$value$plusargs({plusarg, "=%s"}, file)) return 0;
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        return fd;
    endfunction

    initial begin
        vin_dc  = param("vin_dc");
        vin_amp = param("vin_amp");
        vin_f   = param("vin_f");
        nclk    = longint'(param("nclk"));
        if (nclk < 1 || real'(nclk) != param("nclk")) $fatal(1, "params: nclk must be a whole number, 1 or more");
        bits_fd  = open_out("bits");
        words_fd = open_out("words");
        noise_fd = open_out("noise");
        if (!$value$plusargs("noise_avg=%d", noise_avg)) noise_avg = 1;
        if (noise_avg < 1) $fatal(1, "+noise_avg must be 1 or more");
        noise_sum = 0.0;
        noise_n = 0;
        run = !$test$plusargs("noloop");
        k = 0;
        half_ns = 0.5e9 / param("fclk");
        // the decimator's reset is released half a clock before the first CLK rising, at t = 0
        clk = 1'b0;
        rst_n = 1'b0;
        #(half_ns) rst_n = 1'b1;
        #(half_ns);
        forever begin
            clk = 1'b1;
            #(half_ns);
            clk = 1'b0;
            #(half_ns);
        end
    end

    // the bit that the decimator reads at this edge
    always @(posedge clk)
        if (bits_fd != 0) $fwrite(bits_fd, "%0d", bs);

    // half a clock later: the decimator's word of this edge, n(t) of this clock; the end of the run
    always @(negedge clk) begin
        if (words_fd != 0 && dvalid) $fwrite(words_fd, "%0d\n", dout);
        if (noise_fd != 0) begin
            noise_sum += noise;
            noise_n++;
            if (noise_n == noise_avg) begin
                $fwrite(noise_fd, "%.9e\n", noise_sum / noise_avg);
                noise_sum = 0.0;
                noise_n = 0;
            end
        end
        k++;
        if (k == nclk) begin
            if (bits_fd != 0) begin $fwrite(bits_fd, "\n"); $fclose(bits_fd); end
            if (words_fd != 0) $fclose(words_fd);
            if (noise_fd != 0) $fclose(noise_fd);
            $display("x1_pk = %.6g", x1_pk);
            $display("x2_pk = %.6g", x2_pk);
            $display("ovl_clocks = %0d", ovl_clocks);
            $finish;
        end
    end
endmodule
