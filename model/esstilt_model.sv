// ----------------------------------------------------------------------------
// esstilt_model.sv  real-number model of the esstilt analog part
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module esstilt_model #(
    parameter real HALF_PERIOD = 250e-9
) (
    input  logic        clk,
    input  logic [31:0] tap1,
    input  logic [31:0] tap2,
    input  logic [4:0]  trim,
    input  logic        trimh,
    input  logic        cal,
    input  logic        cmpclk,
    output logic        cmp
);

    localparam int  PAIRS = 64;
    localparam int  POLES = 6;
    localparam real PI    = 3.14159265358979;
    localparam real LN10  = 2.30258509299405;

    // ------------------------------------------------------------------------
    // Parameters, nominal and of the die in use
    // ------------------------------------------------------------------------
    // Pair p is pair p mod 32 of bench p / 32 + 1.
    real ip_nominal [0:PAIRS-1];
    real in_nominal [0:PAIRS-1];
    real delay      [0:PAIRS-1];
    real weight_nominal [0:5];
    real sigma_weight   [0:5];
    real rf;
    real tau;
    real tia_offset_nominal;
    real cmp_threshold_nominal;
    real sigma_ip;
    real sigma_in;
    real sigma_ratio;
    real sigma_cmp;
    real sigma_tia;
    real pair_white;
    real pair_corner;
    real bias_white;
    real bias_corner;
    real tia_white;
    real tia_corner;

    real ip [0:PAIRS-1];
    real in [0:PAIRS-1];
    real weight [0:5];
    real tia_offset;
    real cmp_threshold;

    integer noise_seed = 1;
    integer die_seed   = 1;
    bit     noise_on   = 1'b1;
    bit     loaded     = 1'b0;

    // ------------------------------------------------------------------------
    // State of the output
    // ------------------------------------------------------------------------
    real vdiff          = 0.0;
    real vdiff_integral = 0.0;
    real state_time     = 0.0;
    real drive          = 0.0;
    real trim_factor    = 1.0;

    // Net current into A over B of the pairs that deliver, split so that the
    // trim factor applies to the N sum alone
    real p_sum     = 0.0;
    real n_sum     = 0.0;
    real pair_noise_sum = 0.0;
    real p_part [0:PAIRS-1];
    real n_part [0:PAIRS-1];
    real noise_part [0:PAIRS-1];

    real cal_p_sum = 0.0;
    real cal_n_sum = 0.0;
    real bias_code = 0.0;

    // Activation events of the current half period, in the die's delay order
    int  order [0:PAIRS-1];
    int  group_end [0:PAIRS-1];
    int  groups;
    real timeline_start = -1.0;
    int  next_group = 0;
    int  delivering = 0;
    logic [31:0] word [1:2];

    // ------------------------------------------------------------------------
    // Noise sources
    // ------------------------------------------------------------------------
    // Source 0 to 63 are the pairs, sampled once a period at the start of
    // their window. 64 is the bias lines, 65 the TIA and 66 everything during
    // CAL, each sampled every half period. The 1/f part of each is a sum of
    // AR(1) states with one pole a decade from 3 Hz to 300 kHz and equal
    // variance, whose densities add up to white x corner / f within 0.5 dB
    // from 10 Hz to 50 kHz.
    localparam int SOURCES = 67;
    localparam int BIAS    = 64;
    localparam int TIA     = 65;
    localparam int CAL     = 66;

    real white_sigma [0:SOURCES-1];
    real state_sigma [0:SOURCES-1];
    real state [0:SOURCES*POLES-1];
    real sample [0:SOURCES-1];
    real flicker [0:PAIRS-1];
    int  due [0:POLES-1];

    // Poles far below the sample rate are advanced every few samples and held
    // in between, which costs less than 0.1 dB at 50 kHz and most of the run
    // time otherwise. Row 0 is for sources sampled once a period, row 1 for
    // those sampled every half period.
    int  hold  [0:1][0:POLES-1];
    real decay [0:1][0:POLES-1];
    real renew [0:1][0:POLES-1];
    int  sample_count [0:3];

    function real gauss_noise();
        return $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
    endfunction

    function real gauss_die();
        return $dist_normal(die_seed, 0, 1000000) * 1.0e-6;
    endfunction

    function real now();
        return $realtime * 1.0e-9;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    localparam int NAMES = 3 * PAIRS + 27;

    string name_of  [0:NAMES-1];
    real   value_of [0:NAMES-1];
    int    count_of [0:NAMES-1];
    int    names;

    task expect_name(input string name);
        name_of[names]  = name;
        count_of[names] = 0;
        names++;
    endtask

    function int index_of(input string name);
        for (int i = 0; i < names; i++) if (name_of[i] == name) return i;
        return -1;
    endfunction

    function real take(input string name);
        int i;
        i = index_of(name);
        if (count_of[i] == 0) $fatal(1, "model: parameter %s is missing", name);
        return value_of[i];
    endfunction

    task load(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string text;
        string rest;
        real   value;
        int    code;

        names = 0;
        for (int p = 0; p < PAIRS; p++) expect_name($sformatf("ip_%0d_%0d", p / 32 + 1, p % 32));
        for (int p = 0; p < PAIRS; p++) expect_name($sformatf("in_%0d_%0d", p / 32 + 1, p % 32));
        for (int p = 0; p < PAIRS; p++) expect_name($sformatf("delay_%0d_%0d", p / 32 + 1, p % 32));
        for (int i = 0; i < 5; i++) expect_name($sformatf("trim_w%0d", i));
        for (int i = 0; i < 5; i++) expect_name($sformatf("sigma_w%0d", i));
        expect_name("trim_wh");
        expect_name("sigma_wh");
        expect_name("rf");
        expect_name("tau");
        expect_name("tia_offset");
        expect_name("cmp_threshold");
        expect_name("sigma_ip");
        expect_name("sigma_in");
        expect_name("sigma_ratio");
        expect_name("sigma_cmp");
        expect_name("sigma_tia");
        expect_name("noise_pair_white");
        expect_name("noise_pair_corner");
        expect_name("noise_bias_white");
        expect_name("noise_bias_corner");
        expect_name("noise_tia_white");
        expect_name("noise_tia_corner");

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            text = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields <= 0 && name == "") continue;
            if (fields != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", path, line_number, line);
            code = $sscanf(text, "%g", value);
            if (code != 1 || !is_number(text)) $fatal(1, "model: %s line %0d has no number: %s", path, line_number, line);
            index = index_of(name);
            if (index < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
            if (count_of[index] != 0) $fatal(1, "model: parameter %s is given twice in %s", name, path);
            count_of[index] = 1;
            value_of[index] = value;
        end
        $fclose(file);

        for (int p = 0; p < PAIRS; p++) begin
            ip_nominal[p] = take($sformatf("ip_%0d_%0d", p / 32 + 1, p % 32));
            in_nominal[p] = take($sformatf("in_%0d_%0d", p / 32 + 1, p % 32));
            delay[p]      = take($sformatf("delay_%0d_%0d", p / 32 + 1, p % 32));
        end
        for (int i = 0; i < 5; i++) begin
            weight_nominal[i] = take($sformatf("trim_w%0d", i));
            sigma_weight[i]   = take($sformatf("sigma_w%0d", i));
        end
        weight_nominal[5]     = take("trim_wh");
        sigma_weight[5]       = take("sigma_wh");
        rf                    = take("rf");
        tau                   = take("tau");
        tia_offset_nominal    = take("tia_offset");
        cmp_threshold_nominal = take("cmp_threshold");
        sigma_ip              = take("sigma_ip");
        sigma_in              = take("sigma_in");
        sigma_ratio           = take("sigma_ratio");
        sigma_cmp             = take("sigma_cmp");
        sigma_tia             = take("sigma_tia");
        pair_white            = take("noise_pair_white");
        pair_corner           = take("noise_pair_corner");
        bias_white            = take("noise_bias_white");
        bias_corner           = take("noise_bias_corner");
        tia_white             = take("noise_tia_white");
        tia_corner            = take("noise_tia_corner");

        check_ranges();
        order_delays();
        set_noise_scales();
        nominal_die();
        loaded = 1'b1;
    endtask

    // strtod reads a number from the whole token, which %g alone does not check
    function bit is_number(string text);
        int  i;
        bit  digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits = 1; end
        if (i < text.len() && text[i] == ".") i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits = 1; end
        if (!digits) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits = 1; end
            if (!digits) return 0;
        end
        return i == text.len();
    endfunction

    task check_ranges();
        for (int p = 0; p < PAIRS; p++) begin
            if (ip_nominal[p] <= 0.0 || in_nominal[p] <= 0.0)
                $fatal(1, "model: unit currents of pair %0d must be positive", p);
            // A pair's events are resolved before its bench's next edge
            if (delay[p] <= 0.0 || delay[p] >= HALF_PERIOD)
                $fatal(1, "model: delay of pair %0d must lie within a half period", p);
        end
        if (rf <= 0.0 || tau <= 0.0) $fatal(1, "model: rf and tau must be positive");
        if (sigma_ip < 0.0 || sigma_in < 0.0 || sigma_ratio < 0.0 || sigma_cmp < 0.0 || sigma_tia < 0.0)
            $fatal(1, "model: a sigma is negative");
        for (int i = 0; i < 6; i++)
            if (sigma_weight[i] < 0.0) $fatal(1, "model: a trim weight sigma is negative");
        if (pair_white < 0.0 || pair_corner < 0.0 || bias_white < 0.0 || bias_corner < 0.0 ||
            tia_white < 0.0 || tia_corner < 0.0)
            $fatal(1, "model: a noise density or corner is negative");
    endtask

    // Pairs sorted by delay, equal delays in one group
    task order_delays();
        int swap;
        for (int p = 0; p < PAIRS; p++) order[p] = p;
        for (int i = 1; i < PAIRS; i++)
            for (int j = i; j > 0 && delay[order[j]] < delay[order[j - 1]]; j--) begin
                swap         = order[j];
                order[j]     = order[j - 1];
                order[j - 1] = swap;
            end
        groups = 0;
        for (int i = 0; i < PAIRS; i++)
            if (i == PAIRS - 1 || delay[order[i + 1]] != delay[order[i]]) begin
                group_end[groups] = i + 1;
                groups++;
            end
    endtask

    // ------------------------------------------------------------------------
    // Dies
    // ------------------------------------------------------------------------
    task nominal_die();
        for (int p = 0; p < PAIRS; p++) begin
            ip[p] = ip_nominal[p];
            in[p] = in_nominal[p];
        end
        for (int i = 0; i < 6; i++) weight[i] = weight_nominal[i];
        tia_offset    = tia_offset_nominal;
        cmp_threshold = cmp_threshold_nominal;
        die_changed();
    endtask

    task draw_die();
        real ratio;
        ratio = 1.0 + sigma_ratio * gauss_die();
        for (int p = 0; p < PAIRS; p++) begin
            ip[p] = ip_nominal[p] * (1.0 + sigma_ip * gauss_die());
            in[p] = in_nominal[p] * ratio * (1.0 + sigma_in * gauss_die());
        end
        for (int i = 0; i < 6; i++) weight[i] = weight_nominal[i] * (1.0 + sigma_weight[i] * gauss_die());
        tia_offset    = tia_offset_nominal + sigma_tia * gauss_die();
        cmp_threshold = cmp_threshold_nominal + sigma_cmp * gauss_die();
        die_changed();
    endtask

    task die_changed();
        cal_p_sum = 0.0;
        cal_n_sum = 0.0;
        for (int p = 0; p < PAIRS; p++) begin
            cal_p_sum += ip[p];
            cal_n_sum += in[p];
        end
        trim_factor = factor(trim, trimh);
        update_drive();
    endtask

    // N current factor, 1 at code 16 with TRIMH low
    function real factor(input logic [4:0] code, input logic half);
        real f;
        f = 1.0 - weight[4];
        for (int i = 0; i < 5; i++) if (code[i] === 1'b1) f += weight[i];
        if (half === 1'b1) f += weight[5];
        return f;
    endfunction

    // Worse bench's |sum P - sum N| / sum P at a trim setting
    function real imbalance(input logic [4:0] code, input logic half);
        real f;
        real worst;
        real p_bench;
        real n_bench;
        f = factor(code, half);
        worst = 0.0;
        for (int b = 0; b < 2; b++) begin
            p_bench = 0.0;
            n_bench = 0.0;
            for (int k = 0; k < 32; k++) begin
                p_bench += ip[b * 32 + k];
                n_bench += in[b * 32 + k];
            end
            if ((p_bench - f * n_bench) / p_bench > worst) worst = (p_bench - f * n_bench) / p_bench;
            if ((f * n_bench - p_bench) / p_bench > worst) worst = (f * n_bench - p_bench) / p_bench;
        end
        return worst;
    endfunction

    // ------------------------------------------------------------------------
    // Noise scales
    // ------------------------------------------------------------------------
    // A sample held for a time h gives 2 sigma^2 h at low frequency. An AR(1)
    // state of variance v at pole fp gives (2 v / (pi fp)) / (1 + (f/fp)^2),
    // and one pole a decade of variance white x corner x ln 10 sums to
    // white x corner / f.
    task set_noise_scales();
        real period;
        real step;
        real pole;
        int  limit;
        period = 2.0 * HALF_PERIOD;
        for (int p = 0; p < PAIRS; p++) begin
            white_sigma[p] = $sqrt(pair_white / (2.0 * HALF_PERIOD));
            state_sigma[p] = $sqrt(pair_white * pair_corner * LN10);
        end
        white_sigma[BIAS] = $sqrt(bias_white / (2.0 * HALF_PERIOD));
        state_sigma[BIAS] = $sqrt(bias_white * bias_corner * LN10);
        white_sigma[TIA]  = $sqrt(tia_white / (2.0 * HALF_PERIOD));
        state_sigma[TIA]  = $sqrt(tia_white * tia_corner * LN10);

        // During CAL all 64 pairs deliver into A with fixed signs and the
        // sources are independent Gaussians with the same poles, so their sum
        // is exactly one source of the summed variances. The bias lines enter
        // at code 2 (64 pairs), taking their P and N halves as independent.
        white_sigma[CAL] = $sqrt((PAIRS * pair_white + 4.0 * bias_white + tia_white) / (2.0 * HALF_PERIOD));
        state_sigma[CAL] = $sqrt((PAIRS * pair_white * pair_corner + 4.0 * bias_white * bias_corner +
                                  tia_white * tia_corner) * LN10);

        for (int row = 0; row < 2; row++) begin
            step = row == 0 ? period : HALF_PERIOD;
            for (int i = 0; i < POLES; i++) begin
                pole = 3.0 * 10.0 ** i;
                hold[row][i] = 1;
                limit = 0;
                while (limit < 3 && 4 * hold[row][i] * step <= 1.0 / (2.0 * PI * pole) / 10.0) begin
                    hold[row][i] *= 4;
                    limit++;
                end
                decay[row][i] = $exp(-2.0 * PI * pole * hold[row][i] * step);
                renew[row][i] = $sqrt(1.0 - decay[row][i] * decay[row][i]);
            end
        end
    endtask

    // Stationary start of every source
    task restart_noise();
        for (int s = 0; s < SOURCES; s++) begin
            for (int i = 0; i < POLES; i++)
                state[s * POLES + i] = noise_on ? state_sigma[s] * gauss_noise() : 0.0;
            sample[s] = 0.0;
        end
        for (int p = 0; p < PAIRS; p++) begin
            flicker[p] = 0.0;
            for (int i = 0; i < POLES; i++) flicker[p] += state[p * POLES + i];
        end
        for (int i = 0; i < 4; i++) sample_count[i] = 0;
    endtask

    // Next held value of a source; counter selects which poles advance
    function real next_sample(int s, int row, int count);
        int  base;
        real flicker;
        base = s * POLES;
        flicker = 0.0;
        for (int i = 0; i < POLES; i++) begin
            if (count % hold[row][i] == 0)
                state[base + i] = decay[row][i] * state[base + i] + renew[row][i] * state_sigma[s] * gauss_noise();
            flicker += state[base + i];
        end
        return white_sigma[s] * gauss_noise() + flicker;
    endfunction

    // The same as next_sample for the 32 pairs of a bench, with the poles due
    // at this sample listed once and each pair's 1/f sum kept as it changes
    task pair_samples(input int bench);
        int  count;
        int  dues;
        int  first;
        int  base;
        int  i;
        real old;
        count = sample_count[bench - 1];
        dues = 0;
        for (int j = 0; j < POLES; j++) if (count % hold[0][j] == 0) begin
            due[dues] = j;
            dues++;
        end
        first = (bench - 1) * 32;
        for (int p = first; p < first + 32; p++) begin
            base = p * POLES;
            for (int j = 0; j < dues; j++) begin
                i = due[j];
                old = state[base + i];
                state[base + i] = decay[0][i] * old + renew[0][i] * state_sigma[p] * gauss_noise();
                flicker[p] += state[base + i] - old;
            end
            sample[p] = white_sigma[p] * gauss_noise() + flicker[p];
        end
        sample_count[bench - 1] = count + 1;
    endtask

    // ------------------------------------------------------------------------
    // TIA, integrated exactly between events
    // ------------------------------------------------------------------------
    function real input_current();
        if (cal === 1'b1)
            return cal_p_sum - trim_factor * cal_n_sum + sample[CAL];
        return p_sum + trim_factor * n_sum + pair_noise_sum + bias_code * sample[BIAS] + sample[TIA];
    endfunction

    task update_drive();
        drive = rf * input_current() + tia_offset;
    endtask

    task integrate(input real t);
        real span;
        real fall;
        span = t - state_time;
        if (span > 0.0) begin
            fall = $exp(-span / tau);
            vdiff_integral += drive * span + (vdiff - drive) * tau * (1.0 - fall);
            vdiff = drive + (vdiff - drive) * fall;
            state_time = t;
        end
    endtask

    // Brings vdiff and its integral up to time t, through the pending events
    task advance(input real t);
        int  first;
        int  p;
        real at;
        real part_p;
        real part_n;
        real part_noise;
        while (timeline_start >= 0.0 && next_group < groups) begin
            first = next_group == 0 ? 0 : group_end[next_group - 1];
            at = timeline_start + delay[order[first]];
            if (at > t) break;
            integrate(at);
            for (int i = first; i < group_end[next_group]; i++) begin
                p = order[i];
                if (p / 32 + 1 != delivering) begin
                    part_p = 0.0;
                    part_n = 0.0;
                    part_noise = 0.0;
                end else if (word[delivering][p % 32]) begin
                    part_p = ip[p];
                    part_n = in[p];
                    part_noise = sample[p];
                end else begin
                    part_p = -ip[p];
                    part_n = -in[p];
                    part_noise = -sample[p];
                end
                p_sum += part_p - p_part[p];
                n_sum += part_n - n_part[p];
                pair_noise_sum += part_noise - noise_part[p];
                p_part[p] = part_p;
                n_part[p] = part_n;
                noise_part[p] = part_noise;
            end
            next_group++;
            update_drive();
        end
        integrate(t);
    endtask

    // ------------------------------------------------------------------------
    // Return-to-zero alternation
    // ------------------------------------------------------------------------
    task start_half(input int bench);
        int code;
        advance(now());
        if (timeline_start == now() && delivering == bench) return;
        delivering = bench;
        word[bench] = bench == 1 ? tap1 : tap2;
        code = $countones(word[bench]);
        bias_code = (2.0 * code - 32.0) / 32.0;
        if (noise_on) begin
            pair_samples(bench);
            sample[BIAS] = next_sample(BIAS, 1, sample_count[2]);
            sample[TIA]  = next_sample(TIA, 1, sample_count[2]);
            sample_count[2]++;
        end
        timeline_start = now();
        next_group = 0;
        update_drive();
    endtask

    task cal_half();
        advance(now());
        if (noise_on) begin
            sample[CAL] = next_sample(CAL, 1, sample_count[3]);
            sample_count[3]++;
            update_drive();
        end
    endtask

    // Every pair parks at once when CAL rises
    task park();
        advance(now());
        for (int p = 0; p < PAIRS; p++) begin
            p_part[p] = 0.0;
            n_part[p] = 0.0;
            noise_part[p] = 0.0;
        end
        p_sum = 0.0;
        n_sum = 0.0;
        pair_noise_sum = 0.0;
        timeline_start = -1.0;
        delivering = 0;
        update_drive();
    endtask

    // Fresh output and noise state, as after power-up
    task restart();
        park();
        vdiff = 0.0;
        vdiff_integral = 0.0;
        restart_noise();
        trim_factor = factor(trim, trimh);
        update_drive();
    endtask

    initial begin
        if ($test$plusargs("nonoise")) noise_on = 1'b0;
        cmp = 1'b0;
        for (int p = 0; p < PAIRS; p++) begin
            p_part[p] = 0.0;
            n_part[p] = 0.0;
            noise_part[p] = 0.0;
        end
        for (int s = 0; s < SOURCES; s++) sample[s] = 0.0;
    end

    always @(posedge clk) if (loaded) begin
        if (cal === 1'b1) cal_half();
        else start_half(1);
    end

    always @(negedge clk) if (loaded) begin
        if (cal === 1'b1) cal_half();
        else start_half(2);
    end

    // The noise processes carry on from a stationary draw across a change of
    // routing, since the lumped CAL source cannot be split back into pairs
    always @(cal) if (loaded) begin
        if (cal === 1'b1) begin
            park();
            if (noise_on) sample[CAL] = next_sample(CAL, 1, sample_count[3]);
        end else begin
            advance(now());
            sample[CAL] = 0.0;
            update_drive();
            start_half(clk === 1'b1 ? 1 : 2);
        end
    end

    always @(trim or trimh) if (loaded) begin
        advance(now());
        trim_factor = factor(trim, trimh);
        update_drive();
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    always @(posedge cmpclk) if (loaded) begin
        advance(now());
        cmp <= vdiff > cmp_threshold;
    end

    // ------------------------------------------------------------------------
    // Density of the clock-period means of vdiff
    // ------------------------------------------------------------------------
    // One-sided, V^2/Hz, taps static at code c on both benches, from the
    // parameters as white x (1 + corner / f). Each pair delivers half of the
    // time, which halves its white density and quarters its 1/f density.
    function real density(input real f, input real c);
        real current;
        real pole;
        real mean;
        current = tia_white * (1.0 + tia_corner / f)
                + c * c * bias_white * (1.0 + bias_corner / f)
                + PAIRS * pair_white * (0.5 + 0.25 * pair_corner / f);
        pole = 1.0 / (1.0 + (2.0 * PI * f * tau) ** 2);
        mean = f * 2.0 * HALF_PERIOD < 1e-9 ? 1.0
             : ($sin(PI * f * 2.0 * HALF_PERIOD) / (PI * f * 2.0 * HALF_PERIOD)) ** 2;
        return rf * rf * current * pole * mean;
    endfunction

endmodule
