// Real-number model of the nougat-column read-out, one period at a time.
// A rising CLK starts the reset phase, which brings the output back to VREF plus the offset. A rising
// STEP (the activations falling in transfer) steps the column charge by the counted cells and the
// offset cap, and the output moves to VREF + (n - 2.5) LSB with the fitted gain error and offset.
// Each move waits a dead time, slews at the unboosted rate until the booster is on, then at the
// code's rate, runs past the linear handover by a recovery time, and settles as the two-pole loop
// of the phase, entered at a fitted share (the landing) of the slew rate. OUT is worked out in closed form whenever SAMPLE rises, so a long record costs only
// its samples. The figures come from the block runs of one corner (model/fit.py).

`timescale 1ns / 1ps

module nougat_column #(
  parameter string PARAMETERS = "parameters.txt",
  parameter int SEED = 1
) (
  input  logic       clk,
  input  logic       step,
  input  logic       sample,
  input  logic [3:0] code,
  input  logic [4:0] count,
  output real        out
);

  localparam real NANOSECOND = 1e-9;
  localparam int CODES = 16;
  localparam int RISE = 0;
  localparam int FALL = 1;
  localparam int TRANSFER = 0;
  localparam int RESET = 1;

  // fitted figures
  real vdd, vref, offset, gain_error, noise;
  real unity [0:1];
  real lag [0:1];
  real rate [0:1][0:CODES-1];
  real dead [0:1][0:CODES-1];
  real recovery [0:1][0:CODES-1];
  real landing [0:1][0:CODES-1];
  real turn_on [0:1];

  // the move under way
  real start_volts, target_volts, start_time;
  int phase, direction, move_code;
  int noise_seed;

  function automatic real loop_error(input int which, input real error, input real slope, input real time_s);
    real discriminant, root, fast, slow, slow_part, decay, ring;
    if (lag[which] <= 0.0)
      return error * $exp(-unity[which] * time_s);
    discriminant = 1.0 - 4.0 * unity[which] * lag[which];
    decay = 1.0 / (2.0 * lag[which]);
    if (discriminant > 1e-9) begin
      root = $sqrt(discriminant);
      fast = (-1.0 - root) * decay;
      slow = (-1.0 + root) * decay;
      slow_part = (slope - error * fast) / (slow - fast);
      return slow_part * $exp(slow * time_s) + (error - slow_part) * $exp(fast * time_s);
    end
    if (discriminant < -1e-9) begin
      ring = $sqrt(-discriminant) * decay;
      return $exp(-decay * time_s) * (error * $cos(ring * time_s) + (slope + decay * error) / ring * $sin(ring * time_s));
    end
    return (error + (slope + decay * error) * time_s) * $exp(-decay * time_s);
  endfunction

  // output at time_s seconds into the move
  function automatic real move(input real time_s);
    real distance, sign, error, speed, length, handover, span, slewing, slope;
    int stage;
    distance = target_volts - start_volts;
    sign = distance >= 0.0 ? 1.0 : -1.0;
    distance = sign * distance;
    if (time_s <= dead[direction][move_code] || distance == 0.0)
      return start_volts;
    time_s = time_s - dead[direction][move_code];

    // slewing until the error falls to the loop's handover, less the recovery
    error = distance;
    slope = 0.0;
    slewing = 0.0;
    for (stage = 0; stage < 2; stage++) begin
      speed = stage == 0 ? rate[direction][0] : rate[direction][move_code];
      length = stage == 0 ? turn_on[direction] : 1.0;
      if (stage == 0 && error <= speed / unity[phase])
        break;
      handover = speed * (1.0 / unity[phase] - recovery[direction][move_code]);
      if (error <= handover)
        break;
      slope = speed;
      span = (error - handover) / speed;
      if (span > length)
        span = length;
      if (time_s <= slewing + span)
        return target_volts - sign * (error - speed * (time_s - slewing));
      error = error - speed * span;
      slewing = slewing + span;
      if (span < length)
        break;
    end
    return target_volts - sign * loop_error(phase, error, -slope * landing[direction][move_code], time_s - slewing);
  endfunction

  function automatic real now_volts();
    return move(($realtime - start_time) * NANOSECOND);
  endfunction

  task automatic start_move(input int new_phase, input real target);
    start_volts = now_volts();
    target_volts = target;
    start_time = $realtime;
    phase = new_phase;
    direction = target >= start_volts ? RISE : FALL;
    move_code = code;
    if (rate[direction][move_code] <= 0.0)
      $fatal(1, "model: %s has no slew rate for code %0d", PARAMETERS, move_code);
  endtask

  // parameters file: one "name index value" a line
  task automatic read_parameters();
    int file, fields, index, found;
    string name;
    real value;
    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      $fatal(1, "model: no parameters file %s", PARAMETERS);
    found = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %f\n", name, index, value);
      if (fields != 3)
        $fatal(1, "model: unreadable line in %s", PARAMETERS);
      found++;
      if (name == "vdd") vdd = value;
      else if (name == "vref") vref = value;
      else if (name == "offset") offset = value;
      else if (name == "gain_error") gain_error = value;
      else if (name == "noise") noise = value;
      else if (name == "unity") unity[index] = value;
      else if (name == "lag") lag[index] = value;
      else if (name == "turn_on") turn_on[index] = value;
      else if (name == "rate_rise") rate[RISE][index] = value;
      else if (name == "rate_fall") rate[FALL][index] = value;
      else if (name == "dead_rise") dead[RISE][index] = value;
      else if (name == "dead_fall") dead[FALL][index] = value;
      else if (name == "recovery_rise") recovery[RISE][index] = value;
      else if (name == "recovery_fall") recovery[FALL][index] = value;
      else if (name == "landing_rise") landing[RISE][index] = value;
      else if (name == "landing_fall") landing[FALL][index] = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, PARAMETERS);
    end
    $fclose(file);
    if (found == 0 || vdd <= 0.0 || unity[TRANSFER] <= 0.0 || unity[RESET] <= 0.0)
      $fatal(1, "model: %s lacks the supply or a loop", PARAMETERS);
    if (rate[RISE][0] <= 0.0 || rate[FALL][0] <= 0.0)
      $fatal(1, "model: %s has no code-0000 slew rate", PARAMETERS);
  endtask

  function automatic real level(input int cells);
    return vref + offset + (cells - 2.5) * vdd / 30.0 * (1.0 + gain_error);
  endfunction

  // Gaussian noise in microvolt steps, since $dist_normal returns integers
  function automatic real noise_sample();
    return noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    read_parameters();
    noise_seed = SEED;
    start_volts = vref + offset;
    target_volts = start_volts;
    start_time = 0.0;
    phase = RESET;
    direction = RISE;
    move_code = 0;
    out = start_volts;
  end

  always @(posedge clk) begin
    start_move(RESET, vref + offset);
    out = now_volts();
  end

  always @(posedge step) begin
    if (clk)
      $fatal(1, "model: STEP rose in the reset phase at %0t", $realtime);
    start_move(TRANSFER, level(count));
    out = now_volts();
  end

  always @(posedge sample)
    out = now_volts() + (noise > 0.0 ? noise_sample() : 0.0);

endmodule
