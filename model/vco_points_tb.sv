// catchstart-lc-vco: the model at a list of points, one "code vtune" line each;
// prints "point CODE VTUNE FREQ_HZ AMPLITUDE_V JITTER_S" for each
`timescale 1ps / 1fs

module vco_points_tb #(
    parameter PARAMS = "model_params.txt",
    parameter POINTS = "model_points.txt",
    parameter real VDD = 1.2,
    parameter real TEMP = 27.0
);

    logic [2:0] band = 0;
    real vtune = 0.6, vdd = VDD, temp = TEMP;
    real freq, amplitude, jitter;
    logic outp, outn;
    int fd, n, code, count = 0;
    real v;

    vco #(.PARAMS(PARAMS)) dut (.en(1'b1), .band(band), .vtune(vtune), .vdd(vdd), .temp(temp),
                                .outp(outp), .outn(outn), .freq(freq), .amplitude(amplitude),
                                .jitter(jitter));

    initial begin
        #1;
        fd = $fopen(POINTS, "r");
        if (fd == 0) $fatal(1, "cannot open %s", POINTS);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %f\n", code, v);
            if (n != 2) $fatal(1, "%s: garbled line after %0d points", POINTS, count);
            if (code < 0 || code > 7) $fatal(1, "%s: band code %0d", POINTS, code);
            band = code[2:0];
            vtune = v;
            #1;
            $display("point %0d %.3f %.6e %.4f %.4e", code, v, freq, amplitude, jitter);
            count++;
        end
        if (count == 0) $fatal(1, "%s: no points", POINTS);
        $finish;
    end
endmodule
