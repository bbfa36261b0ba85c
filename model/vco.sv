// catchstart-lc-vco: real-number model of the VCO
//
//   f         = 1 / (2 pi sqrt(L C)) * sqrt(1 - R^2 C / L)
//   C         = C_run + C_swing(Vtune) + sum_i band[i] * 2^i * C_unit
//   C_swing   = (1/pi) * integral over a cycle of C_ss(Vtune - dVg - a sin(th)) * cos(th)^2 dth
//   sigma_T^2 = L(df) * df^2 / f^3          (period jitter from the total phase noise at df = 1 MHz,
//                                            Leeson plus the bias inputs' FM, L as a ratio)
//
// L and R are the coil's winding (R at the set's temperature). C_ss(Vtune) is the small-signal
// capacitance across the tank of the stopped core with every bank unit off: the fixed part
// (pairs, coupling capacitors, buffer input, coil shunt, bank off, wiring) plus the two
// varactor sections. The running tank swings the varactor gates by a (peak, each side) and
// shifts their mean level by dVg, so the sections see Vtune - dVg - a sin(th) over a cycle;
// C_swing is the first harmonic of the stopped core's charge over that swing (a describing
// function): the fixed capacitance plus the varactors' large-signal capacitance.
// C_run is what the running core adds to its stopped capacitance with the bank off, and C_unit
// is one bank unit on minus off while running; both come from a describing function of the
// tank without the coil's winding, driven with the running waveform (band 000 and 111 at
// Vtune 0.4 V): the quadrature part of its fundamental current, less C_swing there, so that
// they hold the pairs' large-signal capacitance and what the tank voltage's harmonics take
// from the fundamental. Every parameter comes from one file that block simulations wrote at
// one supply and temperature; the model refuses a supply or temperature that its set was not
// simulated at.
`timescale 1ps / 1fs

module vco #(
    parameter PARAMS = "model_params.txt"
) (
    input  logic       en,
    input  logic [2:0] band,
    input  real        vtune,       // V
    input  real        vdd,         // V, must be the set's supply
    input  real        temp,        // C, must be the set's temperature
    output logic       outp,
    output logic       outn,
    output real        freq,        // Hz
    output real        amplitude,   // V peak differential across the tank
    output real        jitter       // s rms period jitter
);
    localparam real PI = 3.14159265358979;
    localparam int MAX_CV = 512;
    localparam int STEPS = 64;      // points over one cycle of the swing

    // the parameter set
    real set_vdd, set_temp;
    real l_coil, r_coil;            // H; ohm at set_temp
    real c_unit;                    // F, one bank unit on minus off
    real c_run;                     // F, running over stopped, bank off
    real gate_amp, gate_shift;      // V
    real amp_off, amp_on;           // V, tank amplitude with every bank unit off and on
    real pn_total_1mhz_dbc;         // dBc/Hz at 1 MHz offset: Leeson plus the bias inputs' FM
    real cv_v[MAX_CV], cv_c[MAX_CV];
    int  cv_n;
    bit  loaded = 0;

    function automatic void fail(input string why);
        $fatal(1, "vco model, %s: %s", PARAMS, why);
    endfunction

    task automatic load();
        int fd, n, seen;
        string key;
        real value, cap;
        string line;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) fail("cannot open");
        cv_n = 0;
        seen = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if (line.substr(0, 2) == "cv ") begin
                n = $sscanf(line, "cv %f %f", value, cap);
                if (n != 2) fail({"garbled line: ", line});
                if (cv_n == MAX_CV) fail("too many cv lines");
                if (cv_n > 0 && value <= cv_v[cv_n - 1]) fail("cv levels do not increase");
                if (cap <= 0.0) fail("cv capacitance not positive");
                cv_v[cv_n] = value;
                cv_c[cv_n] = cap;
                cv_n++;
                continue;
            end
            n = $sscanf(line, "%s %f", key, value);
            if (n != 2) fail({"garbled line: ", line});
            if (key == "vdd")              begin set_vdd = value;     seen |= 1 << 0;  end
            else if (key == "temp")        begin set_temp = value;    seen |= 1 << 1;  end
            else if (key == "l_coil")      begin l_coil = value;      seen |= 1 << 2;  end
            else if (key == "r_coil")      begin r_coil = value;      seen |= 1 << 3;  end
            else if (key == "c_unit")      begin c_unit = value;      seen |= 1 << 4;  end
            else if (key == "gate_amp")    begin gate_amp = value;    seen |= 1 << 5;  end
            else if (key == "gate_shift")  begin gate_shift = value;  seen |= 1 << 6;  end
            else if (key == "amp_off")     begin amp_off = value;     seen |= 1 << 7;  end
            else if (key == "pn_total_1mhz_dbc") begin pn_total_1mhz_dbc = value; seen |= 1 << 8; end
            else if (key == "c_run")       begin c_run = value;       seen |= 1 << 9;  end
            else if (key == "amp_on")      begin amp_on = value;      seen |= 1 << 10; end
            else fail({"unknown parameter: ", key});
        end
        $fclose(fd);
        if (seen != 11'h7ff) fail($sformatf("missing parameters (mask %h)", seen));
        if (cv_n < 8) fail("fewer than 8 cv lines");
        if (l_coil <= 0.0 || r_coil < 0.0 || c_unit <= 0.0 || amp_off <= 0.0 || amp_on <= 0.0 ||
            gate_amp < 0.0)
            fail("a parameter out of range");
        loaded = 1;
    endtask

    // small-signal capacitance of the stopped core, linear between the simulated levels
    function automatic real c_ss(input real v);
        int i;
        if (v < cv_v[0] || v > cv_v[cv_n - 1])
            fail($sformatf("varactor level %.3f V outside the simulated %.3f to %.3f V",
                           v, cv_v[0], cv_v[cv_n - 1]));
        for (i = 1; i < cv_n - 1 && cv_v[i] < v; i++) ;
        return cv_c[i - 1] + (cv_c[i] - cv_c[i - 1]) * (v - cv_v[i - 1]) / (cv_v[i] - cv_v[i - 1]);
    endfunction

    // the stopped core's capacitance over the swing: first harmonic of the charge
    function automatic real c_large(input real v);
        real sum, th;
        sum = 0.0;
        for (int k = 0; k < STEPS; k++) begin
            th = 2.0 * PI * k / STEPS;
            sum += c_ss(v - gate_shift - gate_amp * $sin(th)) * $cos(th) ** 2;
        end
        return 2.0 * sum / STEPS;
    endfunction

    function automatic real units(input logic [2:0] code);
        return code[0] * 1.0 + code[1] * 2.0 + code[2] * 4.0;
    endfunction

    function automatic real tank_c(input logic [2:0] code, input real v);
        return c_run + c_large(v) + units(code) * c_unit;
    endfunction

    function automatic real tank_f(input real c);
        real loss;
        loss = 1.0 - r_coil * r_coil * c / l_coil;
        if (loss <= 0.0) fail("the coil's loss term leaves no oscillation");
        return $sqrt(loss) / (2.0 * PI * $sqrt(l_coil * c));
    endfunction

    // period jitter: sigma_T^2 = L(df) df^2 / f^3, at df = 1 MHz
    function automatic real period_jitter(input real f);
        return $sqrt(10.0 ** (pn_total_1mhz_dbc / 10.0) * 1.0e12 / (f * f * f));
    endfunction

    initial load();

    always @* begin
        if (loaded) begin
            if ((vdd - set_vdd) > 1e-3 || (set_vdd - vdd) > 1e-3 ||
                (temp - set_temp) > 0.5 || (set_temp - temp) > 0.5)
                fail($sformatf("asked for %.3f V, %.1f C; the set is %.3f V, %.1f C",
                               vdd, temp, set_vdd, set_temp));
            freq = tank_f(tank_c(band, vtune));
            amplitude = en ? amp_off + (amp_on - amp_off) * units(band) / 7.0 : 0.0;
            jitter = period_jitter(freq);
        end
    end

    // the output: each period drawn once with Gaussian jitter from a fixed seed
    integer seed = 1;
    real period;
    initial begin
        outp = 0;
        outn = 1;
        forever begin
            wait (en && loaded);
            period = 1.0e12 / freq + jitter * 1.0e12 * $dist_normal(seed, 0, 1000000) / 1.0e6;
            #(period / 2.0);
            outp = ~outp;
            outn = ~outn;
            #(period / 2.0);
            outp = ~outp;
            outn = ~outn;
        end
    end
endmodule
