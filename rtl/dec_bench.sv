// Self-checking bench of the sinc3 decimator (rtl/sinc3.sv), under Verilator (--binary; rtl/dec_bench.sh).
// Every stream starts from a reset held over the previous stream's state. Every word is compared
// with a reference computed another way: the decimator as an FIR, three 64-tap boxcars convolved
// (190 taps, sum 64^3 = 262144), evaluated directly on the same bits at the same phase:
// word j ends on bit 64 j + 60, bit 0 being the first bit read after rst_n rises (rtl/sinc3.sv),
// and comes with dvalid after the edge that reads bit 64 j + 63.
// Streams: all zeros, all ones (576,000 bits: every integrator wraps), alternating, seeded random
// densities, a single one on bit 0, a slow sine as PDM (first-order delta-sigma, computed here),
// then every file given as +bits0=FILE, +bits1=FILE, ... (one '0' or '1' per clock; white space is
// skipped, any other character stops the bench).
// Prints failures = N (words that differ, plus missing or extra dvalid) and words = M (words
// compared); stops with an error if a file can't be read or no word was compared.
module dec_bench;
    localparam int N = 64;       // decimation
    localparam int TAPS = 190;   // 3 (N - 1) + 1
    localparam int PHASE = 60;   // word j ends on bit N j + PHASE

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs = 1'b0;
    logic [18:0] dout;
    logic        dvalid;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #50 clk = ~clk;       // the period's length does not matter to the logic

    int h[TAPS];
    int failures = 0;
    int words = 0;
    int shown = 0;
    byte bits[$];

    // h = boxcar * boxcar * boxcar, by direct convolution
    function automatic void make_taps();
        int b2[2*N-1];
        int sum = 0;
        foreach (b2[k]) b2[k] = 0;
        for (int a = 0; a < N; a++)
            for (int b = 0; b < N; b++) b2[a+b] += 1;
        foreach (h[k]) h[k] = 0;
        for (int a = 0; a < 2*N-1; a++)
            for (int c = 0; c < N; c++) h[a+c] += b2[a];
        foreach (h[k]) sum += h[k];
        if (sum != N*N*N || h[0] != 1 || h[TAPS-1] != 1)
            $fatal(1, "dec_bench: reference taps wrong (sum %0d)", sum);
    endfunction

    function automatic int reference(int last);
        int acc = 0;
        for (int k = 0; k < TAPS; k++)
            if (last - k >= 0 && last - k < bits.size()) acc += h[k] * int'(bits[last-k]);
        return acc;
    endfunction

    // Reset over the previous state, then the stream in bits[]; compare at every clock
    task automatic run_stream(string name, int known = -1);
        int nwords = 0, nfail = 0;
        @(negedge clk);
        rst_n = 1'b0;
        bs = 1'b0;
        repeat (3) @(negedge clk);
        if (dvalid !== 1'b0 || dout !== 19'd0) begin
            nfail++;
            if (shown++ < 10) $display("%s: outputs not cleared by reset", name);
        end
        rst_n = 1'b1;
        for (int n = 0; n < bits.size(); n++) begin
            bs = bits[n][0];
            @(negedge clk);              // outputs of the edge that read bit n
            if ((n % N) == N - 1) begin
                int want = reference(n - (N - 1 - PHASE));
                if (known >= 0 && n >= 4*N - 1 && want != known)
                    $fatal(1, "dec_bench: %s: reference %0d, known answer %0d", name, want, known);
                if (dvalid !== 1'b1) begin
                    nfail++;
                    if (shown++ < 10) $display("%s: word %0d missing (bit %0d)", name, n / N, n);
                end else begin
                    nwords++;
                    if (dout !== 19'(want)) begin
                        nfail++;
                        if (shown++ < 10)
                            $display("%s: word %0d is %0d, reference %0d", name, n / N, dout, want);
                    end
                end
            end else if (dvalid !== 1'b0) begin
                nfail++;
                if (shown++ < 10) $display("%s: extra dvalid after bit %0d", name, n);
            end
        end
        $display("stream %s: %0d bits, %0d words, %0d failed", name, bits.size(), nwords, nfail);
        words += nwords;
        failures += nfail;
    endtask

    // 32-bit xorshift: the same bits on every simulator
    function automatic int unsigned xorshift(inout int unsigned s);
        s ^= s << 13;
        s ^= s >> 17;
        s ^= s << 5;
        return s;
    endfunction

    task automatic random_stream(real p, int unsigned seed, int n);
        int unsigned s = seed;
        bits.delete();
        for (int i = 0; i < n; i++) bits.push_back(byte'((xorshift(s) % 65536) < int'(p * 65536.0)));
        run_stream($sformatf("random, density %0.3f, seed %0d", p, seed));
    endtask

    // First-order delta-sigma of 0.5 + a sin(2 pi n / period)
    task automatic sine_stream(real a, real period, int n);
        real v = 0.0, u;
        bits.delete();
        for (int i = 0; i < n; i++) begin
            u = 0.5 + a * $sin(2.0 * 3.14159265358979 * i / period);
            if (v + u >= 1.0) begin
                bits.push_back(1);
                v = v + u - 1.0;
            end else begin
                bits.push_back(0);
                v = v + u;
            end
        end
        run_stream("sine PDM");
    endtask

    task automatic file_stream(string fname);
        int fd, c;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "dec_bench: can't open %s", fname);
        bits.delete();
        c = $fgetc(fd);
        while (c != -1) begin
            if (c == "0" || c == "1") bits.push_back(byte'(c == "1"));
            else if (c != " " && c != "\n" && c != "\r" && c != "\t")
                $fatal(1, "dec_bench: %s: character %0d after %0d bits is not 0 or 1", fname, c, bits.size());
            c = $fgetc(fd);
        end
        $fclose(fd);
        if (bits.size() < N) $fatal(1, "dec_bench: %s: %0d bits, less than a word", fname, bits.size());
        run_stream(fname);
    endtask

    initial begin
        string fname;
        make_taps();

        bits.delete();
        for (int i = 0; i < 64*40; i++) bits.push_back(1);
        run_stream("ones short", N*N*N);         // leaves the registers full for the next reset
        bits.delete();
        for (int i = 0; i < 64*40; i++) bits.push_back(0);
        run_stream("zeros", 0);
        bits.delete();
        for (int i = 0; i < 64*9000; i++) bits.push_back(1);
        run_stream("ones", N*N*N);               // 2^18 exactly; i1 wraps after 2^19 bits
        bits.delete();
        for (int i = 0; i < 64*40; i++) bits.push_back(byte'(~i & 1));
        run_stream("alternating", N*N*N/2);
        random_stream(0.5, 32'd1, 64*200);
        random_stream(0.1, 32'd2, 64*200);
        random_stream(0.9, 32'd3, 64*200);
        random_stream(0.37, 32'd4, 64*200);
        random_stream(0.999, 32'd5, 64*200);
        bits.delete();
        for (int i = 0; i < 64*8; i++) bits.push_back(byte'(i == 0));
        run_stream("single one");
        sine_stream(0.45, 64.0 * 37.3, 64*400);

        for (int i = 0; i < 100; i++)
            if ($value$plusargs($sformatf("bits%0d=%%s", i), fname)) file_stream(fname);

        $display("failures = %0d", failures);
        $display("words = %0d", words);
        if (words == 0) $fatal(1, "dec_bench: no word compared");
        $finish;
    end
endmodule
