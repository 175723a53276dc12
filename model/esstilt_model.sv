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

    // Sums over the pairs of i, gain x i and area x i (see Closed form), as the
    // pairs stand once all have switched (now) and as they stood before the
    // first did (before). P, N and noise apart, since the trim factor scales
    // the N sums alone.
    real p_now        [0:2];
    real n_now        [0:2];
    real noise_now    [0:2];
    real p_before     [0:2];
    real n_before     [0:2];
    real noise_before [0:2];

    real cal_p_sum = 0.0;
    real cal_n_sum = 0.0;
    real bias_code = 0.0;

    real half_start = -1.0;
    bit  settling   = 1'b0;
    int  delivering = 0;
    logic [31:0] word [1:2];

    // ------------------------------------------------------------------------
    // Noise sources
    // ------------------------------------------------------------------------
    // Source 0 to 63 are the pairs, sampled once a period at the start of
    // their bench's half. 64 is the bias lines, 65 the TIA and 66 everything
    // during CAL, each sampled every half period. The 1/f part of each is a
    // sum of AR(1) states with one pole a decade from 3 Hz to 300 kHz and
    // equal variance.
    localparam int SOURCES     = 67;
    localparam int BIAS        = 64;
    localparam int TIA         = 65;
    localparam int CAL         = 66;
    localparam int PAIR_POLES  = 5;

    real white_sigma [0:SOURCES-1];
    real state_sigma [0:SOURCES-1];
    real state [0:SOURCES*POLES-1];
    real sample [0:SOURCES-1];
    real flicker [0:PAIRS-1];
    int  due [0:POLES-1];

    // Poles far below the sample rate are advanced every few samples and held
    // in between. Row 0 is for the pairs, row 1 for the sources sampled every
    // half period.
    int  hold  [0:1][0:POLES-1];
    real decay [0:1][0:POLES-1];
    real renew [0:1][0:POLES-1];
    int  sample_count [0:3];

    // Lumped white noise of a bench's 32 pairs, see set_white_factor
    real white_factor [1:2][0:2][0:2];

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
    int    hint;

    task expect_name(input string name);
        name_of[names]  = name;
        count_of[names] = 0;
        names++;
    endtask

    // Files list the names in about the expected order, so a search starts
    // after the name found last
    function int index_of(input string name);
        int i;
        for (int n = 0; n < names; n++) begin
            i = (hint + n) % names;
            if (name_of[i] == name) begin
                hint = i + 1;
                return i;
            end
        end
        return -1;
    endfunction

    function real take(input string name);
        int i;
        i = index_of(name);
        if (count_of[i] == 0) $fatal(1, "model: parameter %s is missing", name);
        return value_of[i];
    endfunction

    // The delays, the mismatch spreads and the noise densities each come as a
    // whole set or not at all. A file without spreads serves the nominal die
    // alone, and draw_die refuses it. A file without densities serves records
    // run with +nonoise alone.
    bit spreads_known = 1'b0;
    bit noise_known   = 1'b0;

    // Names of the group being read, for group_known
    string group [$];

    function bit group_known(input string path, input string what);
        int present;
        present = 0;
        foreach (group[i]) if (count_of[index_of(group[i])] != 0) present++;
        if (present != 0 && present != group.size())
            $fatal(1, "model: %s holds %0d of the %0d %s", path, present, group.size(), what);
        return present != 0;
    endfunction

    task take_spreads(input string path);
        group.delete();
        for (int i = 0; i < 5; i++) group.push_back($sformatf("sigma_w%0d", i));
        group.push_back("sigma_wh");
        group.push_back("sigma_ip");
        group.push_back("sigma_in");
        group.push_back("sigma_ratio");
        group.push_back("sigma_cmp");
        group.push_back("sigma_tia");
        spreads_known = group_known(path, "mismatch spreads");
        for (int i = 0; i < 6; i++) sigma_weight[i] = spreads_known ? take(group[i]) : 0.0;
        sigma_ip    = spreads_known ? take("sigma_ip")    : 0.0;
        sigma_in    = spreads_known ? take("sigma_in")    : 0.0;
        sigma_ratio = spreads_known ? take("sigma_ratio") : 0.0;
        sigma_cmp   = spreads_known ? take("sigma_cmp")   : 0.0;
        sigma_tia   = spreads_known ? take("sigma_tia")   : 0.0;
    endtask

    // Without delays every pair switches at its edge, R = 0 in the closed
    // form. A delay shifts the start and the end of a pair's half alike, so a
    // record of the DC level can do without them.
    bit delays_known = 1'b0;

    task take_delays(input string path);
        group.delete();
        for (int p = 0; p < PAIRS; p++) group.push_back($sformatf("delay_%0d_%0d", p / 32 + 1, p % 32));
        delays_known = group_known(path, "activation delays");
        for (int p = 0; p < PAIRS; p++) delay[p] = delays_known ? take(group[p]) : 0.0;
    endtask

    task take_noise(input string path);
        group.delete();
        group.push_back("noise_pair_white");
        group.push_back("noise_pair_corner");
        group.push_back("noise_bias_white");
        group.push_back("noise_bias_corner");
        group.push_back("noise_tia_white");
        group.push_back("noise_tia_corner");
        noise_known = group_known(path, "noise densities");
        if (noise_on && !noise_known)
            $fatal(1, "model: %s holds no noise densities, so the model must run with +nonoise", path);
        pair_white  = noise_known ? take("noise_pair_white")  : 0.0;
        pair_corner = noise_known ? take("noise_pair_corner") : 0.0;
        bias_white  = noise_known ? take("noise_bias_white")  : 0.0;
        bias_corner = noise_known ? take("noise_bias_corner") : 0.0;
        tia_white   = noise_known ? take("noise_tia_white")   : 0.0;
        tia_corner  = noise_known ? take("noise_tia_corner")  : 0.0;
    endtask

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

        if ($test$plusargs("nonoise")) noise_on = 1'b0;
        names = 0;
        hint  = 0;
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

        for (int p = 0; p < PAIRS; p++) ip_nominal[p] = take($sformatf("ip_%0d_%0d", p / 32 + 1, p % 32));
        for (int p = 0; p < PAIRS; p++) in_nominal[p] = take($sformatf("in_%0d_%0d", p / 32 + 1, p % 32));
        for (int i = 0; i < 5; i++) weight_nominal[i] = take($sformatf("trim_w%0d", i));
        weight_nominal[5]     = take("trim_wh");
        rf                    = take("rf");
        tau                   = take("tau");
        tia_offset_nominal    = take("tia_offset");
        cmp_threshold_nominal = take("cmp_threshold");
        take_delays(path);
        take_spreads(path);
        take_noise(path);

        check_ranges();
        set_coefficients();
        if (noise_known) set_noise_scales();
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
            if (delays_known && (delay[p] <= 0.0 || delay[p] >= HALF_PERIOD))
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
        if (!spreads_known) $fatal(1, "model: the parameter file holds no mismatch spreads, so no die can be drawn");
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
        set_tables();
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
    // Closed form of a half period
    // ------------------------------------------------------------------------
    // A half period starts at edge t0, and pair p steps from a_p to b_p at
    // t0 + d_p. All have switched by t0 + R, R the longest delay. With the
    // drive c + rf i(t) held otherwise and E = exp(-R / tau), superposition of
    // steps gives exactly
    //   v(R)       = E v0 + (1 - E) (c + rf sum a) + rf sum (b - a) gain
    //   int v, 0-R = tau (1 - E) v0 + (R - tau (1 - E)) (c + rf sum a)
    //                + rf sum (b - a) area
    // with gain_p = 1 - exp(-(R - d_p) / tau) and area_p = R - d_p - tau gain_p,
    // the response at R to a unit step at d_p and its integral. From R on the
    // drive is constant.
    real settle_time;
    real settle_fall;
    real settle_area;
    real gain [0:PAIRS-1];
    real area [0:PAIRS-1];

    task set_coefficients();
        settle_time = 0.0;
        for (int p = 0; p < PAIRS; p++) if (delay[p] > settle_time) settle_time = delay[p];
        settle_fall = $exp(-settle_time / tau);
        settle_area = settle_time - tau * (1.0 - settle_fall);
        for (int p = 0; p < PAIRS; p++) begin
            gain[p] = 1.0 - $exp(-(settle_time - delay[p]) / tau);
            area[p] = settle_time - delay[p] - tau * gain[p];
        end
    endtask

    // Signed sum over a bench, sum s_k x_k = 2 (sum over set bits) - (sum over
    // all), with the set-bit sum read from one table a byte of the tap word.
    // Slot (b - 1) x 4 + j holds byte j of bench b, pairs 8 slot to 8 slot + 7.
    // A slot is filled when a word first sets a bit in it, so that a die that
    // only sees zero bytes costs no table.
    localparam int QUANTITIES = 6;

    real coefficient [0:QUANTITIES-1][0:PAIRS-1];
    real total       [0:QUANTITIES-1][1:2];
    real table_of    [0:QUANTITIES-1][0:8*256-1];
    bit  filled      [0:7];
    real set_sum     [0:QUANTITIES-1];

    // Quantities P, P gain, P area, N, N gain, N area
    task set_tables();
        for (int p = 0; p < PAIRS; p++) begin
            coefficient[0][p] = ip[p];
            coefficient[1][p] = ip[p] * gain[p];
            coefficient[2][p] = ip[p] * area[p];
            coefficient[3][p] = in[p];
            coefficient[4][p] = in[p] * gain[p];
            coefficient[5][p] = in[p] * area[p];
        end
        for (int q = 0; q < QUANTITIES; q++)
            for (int b = 1; b <= 2; b++) begin
                total[q][b] = 0.0;
                for (int k = 0; k < 32; k++) total[q][b] += coefficient[q][(b - 1) * 32 + k];
            end
        for (int slot = 0; slot < 8; slot++) filled[slot] = 1'b0;
    endtask

    task fill_slot(input int slot);
        int pair;
        int from;
        int at;
        for (int q = 0; q < QUANTITIES; q++) table_of[q][slot * 256] = 0.0;
        for (int i = 0; i < 8; i++) begin
            pair = slot * 8 + i;
            for (int x = 0; x < (1 << i); x++) begin
                from = slot * 256 + x;
                at   = from + (1 << i);
                table_of[0][at] = table_of[0][from] + coefficient[0][pair];
                table_of[1][at] = table_of[1][from] + coefficient[1][pair];
                table_of[2][at] = table_of[2][from] + coefficient[2][pair];
                table_of[3][at] = table_of[3][from] + coefficient[3][pair];
                table_of[4][at] = table_of[4][from] + coefficient[4][pair];
                table_of[5][at] = table_of[5][from] + coefficient[5][pair];
            end
        end
        filled[slot] = 1'b1;
    endtask

    task word_sums(input int bench, input logic [31:0] taps);
        int slot;
        int at;
        int x;
        for (int q = 0; q < QUANTITIES; q++) set_sum[q] = 0.0;
        for (int j = 0; j < 4; j++) begin
            x = taps[8 * j +: 8];
            if (x != 0) begin
                slot = (bench - 1) * 4 + j;
                if (!filled[slot]) fill_slot(slot);
                at = slot * 256 + x;
                set_sum[0] += table_of[0][at];
                set_sum[1] += table_of[1][at];
                set_sum[2] += table_of[2][at];
                set_sum[3] += table_of[3][at];
                set_sum[4] += table_of[4][at];
                set_sum[5] += table_of[5][at];
            end
        end
        for (int k = 0; k < 3; k++) begin
            p_now[k] = 2.0 * set_sum[k] - total[k][bench];
            n_now[k] = 2.0 * set_sum[k + 3] - total[k + 3][bench];
        end
    endtask

    // ------------------------------------------------------------------------
    // Noise scales
    // ------------------------------------------------------------------------
    // A sample held for a time h gives 2 sigma^2 h at low frequency. An AR(1)
    // state of variance v at pole fp gives (2 v / (pi fp)) / (1 + (f/fp)^2),
    // and one pole a decade of variance white x corner x ln 10 sums to
    // white x corner / f.
    task set_noise_scales();
        real step;
        real pole;
        real fast;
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

        // Sources sampled every half period hold a pole while four holds stay
        // within a tenth of its time constant, which costs less than 0.1 dB
        // at 50 kHz.
        for (int i = 0; i < POLES; i++) begin
            pole = 3.0 * 10.0 ** i;
            hold[1][i] = 1;
            for (int limit = 0; limit < 3 && 4 * hold[1][i] * HALF_PERIOD <= 1.0 / (2.0 * PI * pole) / 10.0; limit++)
                hold[1][i] *= 4;
        end

        // The pairs, sampled once a period, hold a pole for up to half its
        // time constant (64 periods at most). Their 300 kHz pole falls to 0.15
        // in a period and is taken as white of the same low-frequency density,
        // v (1 + a) / (1 - a) for variance v and decay a, which joins the
        // lumped white noise. The time-averaged density of the sum stays
        // within 0.47 dB of white x corner / f from 10 Hz to 50 kHz.
        step = 2.0 * HALF_PERIOD;
        for (int i = 0; i < POLES; i++) begin
            pole = 3.0 * 10.0 ** i;
            hold[0][i] = 1;
            while (hold[0][i] < 64 && 2 * hold[0][i] * step <= 1.0 / (2.0 * PI * pole) / 2.0)
                hold[0][i] *= 2;
        end

        for (int row = 0; row < 2; row++) begin
            step = row == 0 ? 2.0 * HALF_PERIOD : HALF_PERIOD;
            for (int i = 0; i < POLES; i++) begin
                pole = 3.0 * 10.0 ** i;
                decay[row][i] = $exp(-2.0 * PI * pole * hold[row][i] * step);
                renew[row][i] = $sqrt(1.0 - decay[row][i] * decay[row][i]);
            end
        end

        fast = decay[0][PAIR_POLES];
        for (int p = 0; p < PAIRS; p++)
            white_sigma[p] = $sqrt(white_sigma[p] ** 2 + state_sigma[p] ** 2 * (1.0 + fast) / (1.0 - fast));
        set_white_factor();
    endtask

    // The white samples w_k of a bench's pairs enter a half period only as
    // u = sum s_k w_k (1, gain_k, area_k). For independent Gaussians the
    // covariance of u is sigma^2 G, G the Gram matrix of (1, gain, area) over
    // the bench, whatever the signs s_k, so three samples through a Cholesky
    // factor of G give u exactly in distribution. Equal delays make G
    // singular, and a factor column then stays zero.
    task set_white_factor();
        real gram [0:2][0:2];
        real scale [0:2];
        real rest;
        int  p;
        for (int b = 1; b <= 2; b++) begin
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 3; j++) gram[i][j] = 0.0;
            for (int k = 0; k < 32; k++) begin
                p = (b - 1) * 32 + k;
                gram[0][0] += 1.0;
                gram[0][1] += gain[p];
                gram[0][2] += area[p];
                gram[1][1] += gain[p] * gain[p];
                gram[1][2] += gain[p] * area[p];
                gram[2][2] += area[p] * area[p];
            end
            gram[1][0] = gram[0][1];
            gram[2][0] = gram[0][2];
            gram[2][1] = gram[1][2];

            // Factor of the correlation matrix, rows then scaled back
            for (int i = 0; i < 3; i++) scale[i] = $sqrt(gram[i][i]);
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 3; j++) begin
                    white_factor[b][i][j] = 0.0;
                    if (j > i || scale[i] == 0.0 || scale[j] == 0.0) continue;
                    rest = gram[i][j] / (scale[i] * scale[j]);
                    for (int m = 0; m < j; m++) rest -= white_factor[b][i][m] * white_factor[b][j][m];
                    if (i == j) white_factor[b][i][i] = rest > 1e-12 ? $sqrt(rest) : 0.0;
                    else if (white_factor[b][j][j] > 0.0) white_factor[b][i][j] = rest / white_factor[b][j][j];
                end
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 3; j++) white_factor[b][i][j] *= scale[i];
        end
    endtask

    // Stationary start of every source
    task restart_noise();
        for (int s = 0; s < SOURCES; s++) begin
            for (int i = 0; i < POLES; i++)
                state[s * POLES + i] = noise_on && (s >= PAIRS || i < PAIR_POLES) ? state_sigma[s] * gauss_noise() : 0.0;
            sample[s] = 0.0;
        end
        for (int p = 0; p < PAIRS; p++) begin
            flicker[p] = 0.0;
            for (int i = 0; i < PAIR_POLES; i++) flicker[p] += state[p * POLES + i];
        end
        for (int i = 0; i < 4; i++) sample_count[i] = 0;
    endtask

    // Next held value of a source sampled every half period; count selects
    // which poles advance
    function real next_sample(int s, int count);
        int  base;
        real flicker;
        base = s * POLES;
        flicker = 0.0;
        for (int i = 0; i < POLES; i++) begin
            if (count % hold[1][i] == 0)
                state[base + i] = decay[1][i] * state[base + i] + renew[1][i] * state_sigma[s] * gauss_noise();
            flicker += state[base + i];
        end
        return white_sigma[s] * gauss_noise() + flicker;
    endfunction

    // Noise sums of a bench's pairs over a half period. The 1/f states stay
    // per pair, since each pair's sign follows its own tap; the poles due at
    // this sample are listed once and each pair's 1/f sum is kept as it
    // changes.
    task pair_noise(input int bench);
        int  count;
        int  dues;
        int  first;
        int  base;
        int  i;
        real old;
        real signed_flicker;
        real level;
        real rise;
        real swept;
        real z [0:2];
        count = sample_count[bench - 1];
        dues = 0;
        for (int j = 0; j < PAIR_POLES; j++) if (count % hold[0][j] == 0) begin
            due[dues] = j;
            dues++;
        end
        level = 0.0;
        rise  = 0.0;
        swept = 0.0;
        first = (bench - 1) * 32;
        for (int p = first; p < first + 32; p++) begin
            base = p * POLES;
            for (int j = 0; j < dues; j++) begin
                i = due[j];
                old = state[base + i];
                state[base + i] = decay[0][i] * old + renew[0][i] * state_sigma[p] * gauss_noise();
                flicker[p] += state[base + i] - old;
            end
            signed_flicker = word[bench][p - first] ? flicker[p] : -flicker[p];
            level += signed_flicker;
            rise  += signed_flicker * gain[p];
            swept += signed_flicker * area[p];
        end
        for (int k = 0; k < 3; k++) z[k] = white_factor[bench][k][k] > 0.0 ? gauss_noise() : 0.0;
        noise_now[0] = level + white_sigma[first] * white_factor[bench][0][0] * z[0];
        noise_now[1] = rise + white_sigma[first] * (white_factor[bench][1][0] * z[0] + white_factor[bench][1][1] * z[1]);
        noise_now[2] = swept + white_sigma[first] * (white_factor[bench][2][0] * z[0] + white_factor[bench][2][1] * z[1] +
                                                     white_factor[bench][2][2] * z[2]);
        sample_count[bench - 1] = count + 1;
    endtask

    // ------------------------------------------------------------------------
    // TIA, integrated exactly
    // ------------------------------------------------------------------------
    function real held_drive();
        return rf * (bias_code * sample[BIAS] + sample[TIA]) + tia_offset;
    endfunction

    task update_drive();
        if (cal === 1'b1)
            drive = rf * (cal_p_sum - trim_factor * cal_n_sum + sample[CAL]) + tia_offset;
        else
            drive = held_drive() + rf * (p_now[0] + trim_factor * n_now[0] + noise_now[0]);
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

    // State at t0 + R of the half period under way
    task settle();
        real old_sum [0:2];
        real new_sum [0:2];
        real start;
        for (int k = 0; k < 3; k++) begin
            old_sum[k] = p_before[k] + trim_factor * n_before[k] + noise_before[k];
            new_sum[k] = p_now[k] + trim_factor * n_now[k] + noise_now[k];
        end
        start = held_drive() + rf * old_sum[0];
        vdiff_integral += tau * (1.0 - settle_fall) * vdiff + settle_area * start + rf * (new_sum[2] - old_sum[2]);
        vdiff = settle_fall * vdiff + (1.0 - settle_fall) * start + rf * (new_sum[1] - old_sum[1]);
        state_time = half_start + settle_time;
        settling = 1'b0;
        update_drive();
    endtask

    // Brings vdiff and its integral up to time t. Between an edge and the
    // longest delay after it the pairs are still switching, which the closed
    // form does not cover, so the model stops there rather than guess.
    task advance(input real t);
        if (settling && t > half_start) begin
            if (t < half_start + settle_time)
                $fatal(1, "model: state wanted at %.6e s while the pairs still switch after the edge at %.6e s",
                       t, half_start);
            settle();
        end
        integrate(t);
    endtask

    // ------------------------------------------------------------------------
    // Return-to-zero alternation
    // ------------------------------------------------------------------------
    // A half period that starts at the same time as the one before replaces
    // it, and its pairs start from where they stood before both.
    task start_half(input int bench);
        int code;
        advance(now());
        if (half_start == now() && delivering == bench) return;
        if (!settling)
            for (int k = 0; k < 3; k++) begin
                p_before[k]     = p_now[k];
                n_before[k]     = n_now[k];
                noise_before[k] = noise_now[k];
            end
        delivering = bench;
        word[bench] = bench == 1 ? tap1 : tap2;
        code = $countones(word[bench]);
        bias_code = (2.0 * code - 32.0) / 32.0;
        word_sums(bench, word[bench]);
        if (noise_on) begin
            pair_noise(bench);
            sample[BIAS] = next_sample(BIAS, sample_count[2]);
            sample[TIA]  = next_sample(TIA, sample_count[2]);
            sample_count[2]++;
        end
        half_start = now();
        settling = 1'b1;
    endtask

    task cal_half();
        advance(now());
        if (noise_on) begin
            sample[CAL] = next_sample(CAL, sample_count[3]);
            sample_count[3]++;
            update_drive();
        end
    endtask

    // Every pair parks at once when CAL rises
    task clear_sums();
        for (int k = 0; k < 3; k++) begin
            p_now[k]        = 0.0;
            n_now[k]        = 0.0;
            noise_now[k]    = 0.0;
            p_before[k]     = 0.0;
            n_before[k]     = 0.0;
            noise_before[k] = 0.0;
        end
    endtask

    task park();
        advance(now());
        clear_sums();
        settling = 1'b0;
        half_start = -1.0;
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
        cmp = 1'b0;
        clear_sums();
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
            if (noise_on) sample[CAL] = next_sample(CAL, sample_count[3]);
            update_drive();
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
        if (!noise_known) $fatal(1, "model: the parameter file holds no noise densities");
        current = tia_white * (1.0 + tia_corner / f)
                + c * c * bias_white * (1.0 + bias_corner / f)
                + PAIRS * pair_white * (0.5 + 0.25 * pair_corner / f);
        pole = 1.0 / (1.0 + (2.0 * PI * f * tau) ** 2);
        mean = f * 2.0 * HALF_PERIOD < 1e-9 ? 1.0
             : ($sin(PI * f * 2.0 * HALF_PERIOD) / (PI * f * 2.0 * HALF_PERIOD)) ** 2;
        return rf * rf * current * pole * mean;
    endfunction

endmodule
