// Loop of palisade-sigma, real-number

// Levels are fractions of the differential full scale (VREF = 0.8 V). Each clock runs
//   q     = comparators high - 9, comparator k high when V2 > (2k - 17)/36 + offset(k)
//   Y     = q/9 + dac_error(q)                                  the DAC level; the output is q/9
//   e[n]  = V2 - Y/2
//   V1   <- V1 + (X - Y)/2                                        first integrator
//   V2   <- V2 + V1 - Y + X/2 + direct e[n] - delayed e[n-1]      second integrator
// and each integrator keeps (1 - leak) of its old value, reaches its target short by
// settle, moves at most slew in one phase, is clipped at clip and takes seeded noise.

module palisade_model;

    localparam int LEVELS = 19;
    localparam int COMPARATORS = 18;

    // Block parameters, read from the file named by +params=
    real leak1 = 0.0, leak2 = 0.0;
    real settle1 = 0.0, settle2 = 0.0;
    real slew1 = 1.0e9, slew2 = 1.0e9;
    real clip1 = 1.0e9, clip2 = 1.0e9;
    real direct = 1.0, delayed = 1.0;
    real droop = 0.0;
    real noise1 = 0.0, noise2 = 0.0;
    real hysteresis = 0.0;
    real dac_error [LEVELS];
    real offset [COMPARATORS];
    int linear = 0;

    // Stimulus, from plusargs
    int clocks = 1024;
    real amplitude = 0.0;
    real bin = 1.0;
    real dc = 0.0;
    int impulse = -1;
    int seed = 1;

    real x, y, level, e, e_before, v1, v2, target1, target2, n1, n2;
    int ones;
    logic [COMPARATORS-1:0] high;
    int out;

    // Gaussian sample from two uniform ones (Box-Muller), seeded
    function automatic real gaussian();
        real u1, u2;
        u1 = ($urandom(seed) % 1000000 + 0.5) / 1000000.0;
        u2 = ($urandom % 1000000 + 0.5) / 1000000.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // Move an integrator toward its target within one phase
    function automatic real integrate(real now, real target, real keep, real short, real limit, real rail);
        real step, next;
        step = (target - now) * (1.0 - short);
        if (step > limit) step = limit;
        if (step < -limit) step = -limit;
        next = keep * now + step;
        if (next > rail) next = rail;
        if (next < -rail) next = -rail;
        return next;
    endfunction

    // Read "name value ..." lines; dac_error and offset take one value a level or comparator
    task automatic read_parameters(input string path);
        int file, count, index;
        logic [8*16-1:0] name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: can't read %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            if (name == "dac_error" || name == "offset") begin
                count = $fscanf(file, "%d %f", index, value);
                if (count != 2) $fatal(1, "model: bad %0s line in %0s", name, path);
                if (name == "dac_error") dac_error[index] = value;
                else offset[index] = value;
            end else begin
                count = $fscanf(file, "%f", value);
                if (count != 1) $fatal(1, "model: no value for %0s in %0s", name, path);
                case (name)
                    "leak1": leak1 = value;
                    "leak2": leak2 = value;
                    "settle1": settle1 = value;
                    "settle2": settle2 = value;
                    "slew1": slew1 = value;
                    "slew2": slew2 = value;
                    "clip1": clip1 = value;
                    "clip2": clip2 = value;
                    "direct": direct = value;
                    "delayed": delayed = value;
                    "droop": droop = value;
                    "noise1": noise1 = value;
                    "noise2": noise2 = value;
                    "hysteresis": hysteresis = value;
                    "linear": linear = int'(value);
                    default: $fatal(1, "model: unknown parameter %0s in %0s", name, path);
                endcase
            end
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        for (int k = 0; k < LEVELS; k++) dac_error[k] = 0.0;
        for (int k = 0; k < COMPARATORS; k++) offset[k] = 0.0;
        if ($value$plusargs("params=%s", path)) read_parameters(path);
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%f", bin));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("impulse=%d", impulse));
        void'($value$plusargs("seed=%d", seed));
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model: no +out= file");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "model: can't write %s", path);

        v1 = 0.0;
        v2 = 0.0;
        e_before = 0.0;
        high = '0;
        for (int n = 0; n < clocks; n++) begin
            x = dc + amplitude * $sin(2.0 * 3.141592653589793 * bin * n / clocks);

            // Quantize V2, or add a test error to 2 V2 in the linear loop
            if (linear != 0) begin
                ones = 9;
                y = 2.0 * v2 + (n == impulse ? 1.0 : 0.0);
                level = y;
            end else begin
                ones = 0;
                for (int k = 0; k < COMPARATORS; k++) begin
                    high[k] = v2 > (2 * k - 17) / 36.0 + offset[k]
                              + (high[k] ? -0.5 : 0.5) * hysteresis;
                    ones += high[k];
                end
                level = (ones - 9) / 9.0;
                y = level + dac_error[ones];
            end
            e = v2 - y / 2.0;
            $fdisplay(out, "%0d %.12e %.12e %.12e %.12e", n, x, level, v1, v2);

            // Update both integrators from this clock's values
            n1 = noise1 == 0.0 ? 0.0 : noise1 * gaussian();
            n2 = noise2 == 0.0 ? 0.0 : noise2 * gaussian();
            target1 = v1 + (x - y) / 2.0 + n1;
            target2 = v2 + v1 - y + x / 2.0 + direct * e - delayed * (1.0 - droop) * e_before + n2;
            v1 = integrate(v1, target1, 1.0 - leak1, settle1, slew1, clip1);
            v2 = integrate(v2, target2, 1.0 - leak2, settle2, slew2, clip2);
            e_before = e;
        end
        $fclose(out);
        $finish;
    end

endmodule
