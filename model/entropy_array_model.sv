// -----------------------------------------------------------------------------
// entropy_array_model.sv : real-number model of the entropy_array macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module entropy_array_model (
    input  logic        SLEEP,
    input  logic        HOLD,
    input  logic        PRESET,
    input  logic        STACK_FULL,
    input  logic        ERASE,
    input  logic        BLCLAMP,    // enters no equation of the model
    input  logic        PRE_N,      // enters no equation of the model
    input  logic [3:0]  A,
    input  logic        WL_EN,
    input  logic        SAE,
    input  logic        SAE_CLOCKED,
    output logic [15:0] Q
);

    localparam int  ROWS      = 16;
    localparam int  COLUMNS   = 16;
    localparam int  CELLS     = ROWS * COLUMNS;
    localparam int  REQUIRED  = 24;        // keys every file must give
    localparam int  KEYS      = 25;        // and the optional bias_step_mv
    localparam int  SLOTS     = 4096;      // 1 ns decision slots after the decision start
    localparam real SETTLED_V = 0.005;     // bias settled within 5 mV
    localparam real QUIET_V   = 1.0e-3;    // the 1 ns loop stops 1 mV from the end value
    localparam real NEVER     = 1.0e30;

    // ---- parameters ---------------------------------------------------------
    real vdd_v, vdda_tau_ns, vdda_fall_tau_ns, bias_tau_ns, stack_n_v, stack_p_v;
    real bias_current_ua, hold_current_ua, row_charge_pc, full_current_ua, line_charge_pc;
    real rail_delay_ns, regen_tau_ns, swing_v;
    real offset_mean_mv, offset_sigma_mv, noise_mv, wl_delay_ns, sae_to_q_ns, sae_delay_ns;
    real read_charge_pc, vdda_cap_pf, leak_ua, standby_na, bias_step_mv;
    int  seed;
    bit  ready = 1'b0;

    // ---- state seen by the benches ------------------------------------------
    real         vdda             = 0.0;         // V
    real         stack_n          = 0.0;         // V, wake bias lines
    real         stack_p          = 0.0;
    real         supply_charge_pc = 0.0;         // from VDD since time zero
    real         supply_current   = 0.0;         // uA, present phase
    real         offset_mv [0:CELLS-1];          // drawn once, cell r * 16 + c
    real         start_mv  [0:CELLS-1];          // offset plus noise of this wake
    logic [15:0] cell_word [0:ROWS-1];           // decided states, bit c of word r is cell (r, c)
    logic [15:0] decided   [0:ROWS-1];
    int          wakes            = 0;

    // events of the latest wake, ns
    real wake_time, vdda95_time, preset_fall_time, bias_settled_time, hold_fall_time;
    real decide_start_time, last_decision_time, full_time, last_q_time, wl_to_q_worst_ns;
    int  reads, late_cells;

    // ---- internal state -----------------------------------------------------
    typedef enum {BIAS_OFF, BIAS_PRESET, BIAS_WEAK, BIAS_FULL} bias_t;

    bit          awake, hold_on, preset_on, full_on, erase_on, powered;
    bias_t       bias_mode = BIAS_OFF;
    real         vdda_start = 0.0, vdda_t0 = 0.0;
    real         stack_n_start, stack_p_start, bias_t0;
    real         charge_time = 0.0, quiet_time = 0.0;
    integer      noise_seed;

    // Cells wait in lists by the 1 ns slot in which they decide.
    real         decide_time [0:CELLS-1];
    int          next_cell   [0:CELLS-1];
    int          slot_head   [0:SLOTS-1];
    logic [15:0] sign_word   [0:ROWS-1];
    real         slot_base, swing_mv;
    int          slot_next, slot_last, pending;
    bit          deciding = 1'b0;

    bit          settling = 1'b0;
    bit          wordline_on = 1'b0;
    logic [3:0]  wordline_row;
    real         wordline_time;
    logic [15:0] q_latch = 16'h0000;

    // An always-on clamp holds Q at VSS while SLEEP is high.
    assign Q = (SLEEP === 1'b0) ? q_latch : 16'h0000;

    // ---- parameter file -----------------------------------------------------
    function automatic string key_name(int index);
        case (index)
            0:  return "vdd_v";
            1:  return "vdda_tau_ns";
            2:  return "vdda_fall_tau_ns";
            3:  return "bias_tau_ns";
            4:  return "stack_n_v";
            5:  return "stack_p_v";
            6:  return "bias_current_ua";
            7:  return "hold_current_ua";
            8:  return "row_charge_pc";
            9:  return "full_current_ua";
            10: return "line_charge_pc";
            11: return "rail_delay_ns";
            12: return "regen_tau_ns";
            13: return "swing_v";
            14: return "offset_mean_mv";
            15: return "offset_sigma_mv";
            16: return "noise_mv";
            17: return "wl_delay_ns";
            18: return "sae_to_q_ns";
            19: return "read_charge_pc";
            20: return "vdda_cap_pf";
            21: return "leak_ua";
            22: return "standby_na";
            23: return "sae_delay_ns";
            24: return "bias_step_mv";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(string key);
        for (int i = 0; i < KEYS; i++)
            if (key_name(i) == key) return i;
        return -1;
    endfunction

    // [sign] digits [. digits] [e [sign] digits], no unit suffix
    function automatic bit is_number(string text);
        int i = 0, digits = 0, n = text.len();
        if (i < n && (text[i] == "+" || text[i] == "-")) i++;
        while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < n && text[i] == ".") begin
            i++;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < n && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < n && (text[i] == "+" || text[i] == "-")) i++;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == n;
    endfunction

    function automatic string without_comment(string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] != "#") continue;
            if (i == 0) return "";
            return line.substr(0, i - 1);
        end
        return line;
    endfunction

    task automatic read_params(string path);
        integer        fd, count, number, index;
        string         line, key, text, extra;
        real           value;
        real           values [0:KEYS-1];
        bit [KEYS-1:0] seen = '0;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "entropy_array_model: cannot open the params file '%s'", path);
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            count = $sscanf(without_comment(line), "%s %s %s", key, text, extra);
            if (count <= 0) continue;
            index = key_index(key);
            if (index < 0)
                $fatal(1, "entropy_array_model: %s line %0d: unknown key '%s'", path, number, key);
            if (count == 1)
                $fatal(1, "entropy_array_model: %s line %0d: key '%s' has no value", path, number, key);
            if (count > 2)
                $fatal(1, "entropy_array_model: %s line %0d: key '%s' has more than one value", path, number, key);
            if (!is_number(text) || $sscanf(text, "%f", value) != 1)
                $fatal(1, "entropy_array_model: %s line %0d: value '%s' of key '%s' is not a number",
                       path, number, text, key);
            if (seen[index])
                $fatal(1, "entropy_array_model: %s line %0d: key '%s' given twice", path, number, key);
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(fd);
        for (int i = 0; i < REQUIRED; i++)
            if (!seen[i]) $fatal(1, "entropy_array_model: %s: key '%s' is missing", path, key_name(i));

        // the offset mean alone may be negative
        for (int i = 0; i < KEYS; i++)
            if (seen[i] && values[i] < 0.0 && key_name(i) != "offset_mean_mv")
                $fatal(1, "entropy_array_model: %s: key '%s' must not be negative, not %g", path, key_name(i), values[i]);

        vdd_v            = values[0];
        vdda_tau_ns      = values[1];
        vdda_fall_tau_ns = values[2];
        bias_tau_ns      = values[3];
        stack_n_v        = values[4];
        stack_p_v        = values[5];
        bias_current_ua  = values[6];
        hold_current_ua  = values[7];
        row_charge_pc    = values[8];
        full_current_ua  = values[9];
        line_charge_pc   = values[10];
        rail_delay_ns    = values[11];
        regen_tau_ns     = values[12];
        swing_v          = values[13];
        offset_mean_mv   = values[14];
        offset_sigma_mv  = values[15];
        noise_mv         = values[16];
        wl_delay_ns      = values[17];
        sae_to_q_ns      = values[18];
        read_charge_pc   = values[19];
        vdda_cap_pf      = values[20];
        leak_ua          = values[21];
        standby_na       = values[22];
        sae_delay_ns     = values[23];
        bias_step_mv     = seen[24] ? values[24] : -1.0;

        // these divide
        require_above_zero(path, "vdd_v", vdd_v);
        require_above_zero(path, "vdda_tau_ns", vdda_tau_ns);
        require_above_zero(path, "vdda_fall_tau_ns", vdda_fall_tau_ns);
        require_above_zero(path, "bias_tau_ns", bias_tau_ns);
        require_above_zero(path, "regen_tau_ns", regen_tau_ns);
        require_above_zero(path, "swing_v", swing_v);
    endtask

    task automatic require_above_zero(string path, string key, real value);
        if (value <= 0.0) $fatal(1, "entropy_array_model: %s: key '%s' must be above 0, not %g", path, key, value);
    endtask

    // ---- equations ----------------------------------------------------------
    function real magnitude_of(real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function real larger(real a, real b);
        return (a > b) ? a : b;
    endfunction

    // time for a first-order error to fall from start to limit
    function real time_to(real tau, real start, real limit);
        return (start > limit) ? tau * $ln(start / limit) : 0.0;
    endfunction

    // VDDA: header charging the decap, clamps discharging it
    function real vdda_at(real t);
        if (awake) return vdd_v - (vdd_v - vdda_start) * $exp(-(t - vdda_t0) / vdda_tau_ns);
        return vdda_start * $exp(-(t - vdda_t0) / vdda_fall_tau_ns);
    endfunction

    // wake bias: first-order settling from its preset
    function real settle(real final_v, real start, real t);
        return final_v + (start - final_v) * $exp(-(t - bias_t0) / bias_tau_ns);
    endfunction

    // Supply current of the phase. The replica feeds run in preset as in wake,
    // and in wake each row's stack feeds its hold clamp until HOLD falls. After
    // that a row draws only the charge of its rail and its cells' decisions,
    // which start_decisions adds at once.
    function real phase_current_ua();
        real current;
        if (!awake) return standby_na * 1.0e-3;
        current = leak_ua;
        if (bias_mode == BIAS_PRESET || bias_mode == BIAS_WEAK) current += bias_current_ua;
        if (bias_mode == BIAS_WEAK && hold_on) current += ROWS * hold_current_ua;
        if (full_on) current += full_current_ua;
        return current;
    endfunction

    // supply charge up to now, pC (uA x ns = fC)
    function real supply_charge_now();
        return supply_charge_pc + supply_current * ($realtime - charge_time) * 1.0e-3;
    endfunction

    // ---- analog state -------------------------------------------------------
    // exact values at an edge
    task update_analog(real t);
        supply_charge_pc += supply_current * (t - charge_time) * 1.0e-3;
        charge_time = t;
        vdda = vdda_at(t);
        case (bias_mode)
            BIAS_OFF:    begin stack_n = 0.0;  stack_p = 0.0;  end
            BIAS_PRESET: begin stack_n = vdda; stack_p = vdda; end
            BIAS_FULL:   begin stack_n = vdda; stack_p = 0.0;  end
            BIAS_WEAK:   begin
                stack_n = settle(stack_n_v, stack_n_start, t);
                stack_p = settle(stack_p_v, stack_p_start, t);
            end
        endcase
        if (pending > 0) take_decisions(t);
    endtask

    // The loop ticks each nanosecond while VDDA or the bias moves, and
    // otherwise sleeps until the next slot that holds a decision.
    function real next_step();
        if ($realtime < quiet_time) return 1.0;
        return larger(slot_base + slot_next - $realtime, 0.001);
    endfunction

    task analog_tick(real t);
        if (t < quiet_time + 1.0) begin
            supply_charge_pc += supply_current * (t - charge_time) * 1.0e-3;
            charge_time = t;
            vdda = vdda_at(t);
            if (bias_mode == BIAS_WEAK) begin
                stack_n = settle(stack_n_v, stack_n_start, t);
                stack_p = settle(stack_p_v, stack_p_start, t);
            end else if (bias_mode != BIAS_OFF) begin
                stack_n = vdda;
            end
            if (bias_mode == BIAS_PRESET) stack_p = vdda;
        end
        if (pending > 0) take_decisions(t);
        settling = (t < quiet_time) || (pending > 0 && slot_next <= slot_last);
    endtask

    // ---- cells --------------------------------------------------------------
    task clear_slots();
        for (int k = slot_next; k <= slot_last; k++) slot_head[k] = -1;
        slot_next = 0;
        slot_last = -1;
        pending   = 0;
    endtask

    task erase_cells();
        clear_slots();
        for (int r = 0; r < ROWS; r++) begin
            cell_word[r] = '0;
            decided[r]   = '0;
        end
        deciding = 1'b0;
    endtask

    // Each cell starts from its offset plus fresh noise and decides for the sign
    // of that start rail_delay + regen_tau ln(swing / |v0|) after the rails are
    // released. rail_delay holds the rise of VDDC through the starved level-up
    // stack, regen_tau the regeneration on the rising rail.
    task start_decisions(real t_start);
        int  i, k;
        real magnitude, delay;
        erase_cells();
        supply_charge_pc += ROWS * row_charge_pc;
        decide_start_time = t_start;
        slot_base         = t_start;
        i = 0;
        for (int r = 0; r < ROWS; r++) begin
            sign_word[r] = '0;
            for (int c = 0; c < COLUMNS; c++) begin
                start_mv[i] = offset_mv[i] + noise_mv * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
                if (start_mv[i] > 0.0) begin
                    sign_word[r][c] = 1'b1;
                    magnitude = start_mv[i];
                end else begin
                    magnitude = -start_mv[i];
                end
                delay = rail_delay_ns + ((magnitude >= swing_mv) ? 0.0 : regen_tau_ns * $ln(swing_mv / magnitude));
                decide_time[i] = t_start + delay;
                // A cell past the last slot waits for STACK_FULL or a read.
                if (delay < SLOTS - 1) begin
                    k = $rtoi(delay) + 1;
                    next_cell[i] = slot_head[k];
                    slot_head[k] = i;
                    if (k > slot_last) slot_last = k;
                end
                i++;
            end
        end
        last_decision_time = t_start;
        for (i = 0; i < CELLS; i++) last_decision_time = larger(last_decision_time, decide_time[i]);
        pending  = CELLS;
        deciding = 1'b1;
        take_decisions($realtime);
    endtask

    // A slot is taken once its whole nanosecond has passed, so a cell is
    // never marked decided early.
    task take_decisions(real t);
        int i;
        while (slot_next <= slot_last && slot_base + slot_next <= t) begin
            for (i = slot_head[slot_next]; i >= 0; i = next_cell[i]) begin
                decided[i >> 4][i & 15]   = 1'b1;
                cell_word[i >> 4][i & 15] = sign_word[i >> 4][i & 15];
                pending--;
            end
            slot_head[slot_next] = -1;
            slot_next++;
            while (slot_next <= slot_last && slot_head[slot_next] < 0) slot_next++;
        end
    endtask

    // Full rails would settle a cell still undecided at STACK_FULL to the sign
    // of its start at once. late_cells counts them, and the harness fails the
    // run on any, since the model then no longer shows the wake.
    task release_cells();
        late_cells = pending;
        clear_slots();
        for (int r = 0; r < ROWS; r++) begin
            decided[r]   = 16'hFFFF;
            cell_word[r] = sign_word[r];
        end
    endtask

    // median decision of the latest wake, ns after HOLD's fall
    function automatic real median_decision_ns();
        real delays [0:CELLS-1];
        real value;
        int  j;
        for (int i = 0; i < CELLS; i++) begin
            value = decide_time[i] - hold_fall_time;
            for (j = i; j > 0 && delays[j - 1] > value; j--) delays[j] = delays[j - 1];
            delays[j] = value;
        end
        return 0.5 * (delays[CELLS / 2 - 1] + delays[CELLS / 2]);
    endfunction

    // ---- control edges ------------------------------------------------------
    // An unknown SLEEP or HOLD reads as high and any other unknown control as
    // low, as the macro sees the idle levels before the sequencer's first edge.
    task controls_changed();
        real   t, bias_error;
        bit    awake_next, powered_next;
        bias_t mode_next;

        t = $realtime;
        update_analog(t);
        awake_next = (SLEEP === 1'b0);

        // header on: lump the decap charge, new wake
        if (awake_next && !awake) begin
            supply_charge_pc += vdda_cap_pf * (vdd_v - vdda);
            wakes++;
            wake_time         = t;
            vdda95_time       = t + time_to(vdda_tau_ns, vdd_v - vdda, 0.05 * vdd_v);
            preset_fall_time  = NEVER;
            bias_settled_time = NEVER;
            hold_fall_time    = NEVER;
            decide_start_time = NEVER;
            full_time         = NEVER;
            last_q_time       = NEVER;
            wl_to_q_worst_ns  = 0.0;
            reads             = 0;
            late_cells        = 0;
            // The SR latches come up cleared behind their clamps.
            q_latch = 16'h0000;
        end
        if (awake_next != awake) begin
            vdda_start = vdda;
            vdda_t0    = t;
            quiet_time = awake_next ? t + time_to(vdda_tau_ns, vdd_v - vdda, QUIET_V)
                                    : t + time_to(vdda_fall_tau_ns, vdda, QUIET_V);
        end
        awake = awake_next;

        if (awake && HOLD === 1'b0 && hold_on)     hold_fall_time   = t;
        if (awake && PRESET !== 1'b1 && preset_on) preset_fall_time = t;
        if (awake && STACK_FULL === 1'b1 && !full_on) begin
            full_time = t;
            supply_charge_pc += line_charge_pc;
            if (deciding) release_cells();
        end
        hold_on   = (HOLD !== 1'b0);
        preset_on = (PRESET === 1'b1);
        full_on   = (STACK_FULL === 1'b1);
        erase_on  = (ERASE === 1'b1);

        // wake bias mode
        if (!awake)         mode_next = BIAS_OFF;
        else if (full_on)   mode_next = BIAS_FULL;
        else if (preset_on) mode_next = BIAS_PRESET;
        else                mode_next = BIAS_WEAK;
        if (mode_next == BIAS_WEAK && bias_mode != BIAS_WEAK) begin
            stack_n_start     = stack_n;
            stack_p_start     = stack_p;
            bias_t0           = t;
            bias_error        = larger(magnitude_of(stack_n - stack_n_v), magnitude_of(stack_p - stack_p_v));
            // A fitted step of the worse line scales both lines' starts, so the
            // settling matches the block deck that fitted bias_tau_ns.
            if (bias_step_mv > 0.0 && bias_error > 0.0) begin
                stack_n_start = stack_n_v + (stack_n - stack_n_v) * bias_step_mv * 1.0e-3 / bias_error;
                stack_p_start = stack_p_v + (stack_p - stack_p_v) * bias_step_mv * 1.0e-3 / bias_error;
                bias_error    = bias_step_mv * 1.0e-3;
            end
            bias_settled_time = t + time_to(bias_tau_ns, bias_error, SETTLED_V);
            quiet_time        = larger(quiet_time, t + time_to(bias_tau_ns, bias_error, QUIET_V));
        end
        bias_mode = mode_next;

        // cells decide once powered; HOLD, ERASE or a gated VDDA erases them
        powered_next = awake && !hold_on && !erase_on;
        if (powered_next && !powered)
            start_decisions(larger(t, vdda95_time));
        else if (!powered_next && powered)
            erase_cells();
        powered = powered_next;

        supply_current = phase_current_ua();
        wordline_changed();
        update_analog(t);
        settling = (t < quiet_time) || (pending > 0 && slot_next <= slot_last);
        disable analog_sleep;
    endtask

    // wordline of row A, wl_delay_ns after WL_EN or a new address
    task wordline_changed();
        if (awake && WL_EN === 1'b1) begin
            if (!wordline_on || A !== wordline_row) begin
                wordline_on   = 1'b1;
                wordline_row  = A;
                wordline_time = $realtime + wl_delay_ns;
            end
        end else begin
            wordline_on = 1'b0;
        end
    endtask

    // ---- sense amplifiers ---------------------------------------------------
    // Q takes the row sae_to_q_ns after SAE rises, x where the wordline was
    // not yet up or a cell had not decided.
    task sense();
        real         t;
        logic [15:0] word;
        int          row;

        t = $realtime;
        update_analog(t);
        supply_charge_pc += read_charge_pc;
        reads++;
        if (!wordline_on || t < wordline_time || $isunknown(wordline_row) || !deciding) begin
            word = 'x;
        end else begin
            row  = wordline_row;
            word = sign_word[row];
            if (decided[row] !== 16'hFFFF)
                for (int c = 0; c < COLUMNS; c++)
                    if (decide_time[row * COLUMNS + c] > t) word[c] = 1'bx;
            wl_to_q_worst_ns = larger(wl_to_q_worst_ns, t + sae_to_q_ns - wordline_time);
        end
        last_q_time = t + sae_to_q_ns;
        q_latch <= #(sae_to_q_ns) word;
    endtask

    // ---- processes ----------------------------------------------------------
    initial begin
        string  path;
        integer offset_seed;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "entropy_array_model: no params file given (+params=FILE)");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_params(path);
        swing_mv = swing_v * 1.0e3;

        // $dist_normal follows the IEEE 1364 algorithm, so the draws repeat on any simulator.
        offset_seed = seed;
        noise_seed  = seed ^ 32'h5DEECE66;
        for (int i = 0; i < CELLS; i++)
            offset_mv[i] = offset_mean_mv + offset_sigma_mv * $dist_normal(offset_seed, 0, 1000000) * 1.0e-6;
        for (int k = 0; k < SLOTS; k++) slot_head[k] = -1;
        slot_next = 0;
        slot_last = -1;
        erase_cells();
        awake     = 1'b0;
        hold_on   = 1'b1;
        preset_on = 1'b0;
        full_on   = 1'b0;
        erase_on  = 1'b0;
        powered   = 1'b0;
        ready     = 1'b1;
        controls_changed();
    end

    always @(SLEEP or HOLD or PRESET or STACK_FULL or ERASE)
        if (ready) controls_changed();

    always @(WL_EN or A)
        if (ready) wordline_changed();

    always @(posedge SAE)
        if (ready && SAE === 1'b1 && awake && SAE_CLOCKED === 1'b1) sense();

    // self-timed sense enable, sae_delay_ns after WL_EN rises; WL_EN falling first cancels it
    always @(posedge WL_EN)
        if (ready && SAE_CLOCKED === 1'b0) begin
            #(sae_delay_ns);
            if (WL_EN === 1'b1 && awake && SAE_CLOCKED === 1'b0) sense();
        end

    // an edge ends the sleep early, through disable analog_sleep
    always begin
        wait (settling);
        begin : analog_sleep
            #(next_step());
        end
        analog_tick($realtime);
    end

endmodule
