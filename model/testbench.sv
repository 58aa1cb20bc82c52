// Drives the column model in one of four runs: +run=wave, slew, sweep or mac.

`timescale 1ns / 1ps

module testbench;

  localparam real ACTIVATION_DELAY = 5.0;  // activations fall after the CLK fall

  logic clk = 1'b1;
  logic step = 1'b0;
  logic sample = 1'b0;
  logic [3:0] code = 4'd0;
  logic [4:0] count = 5'd0;
  real out;

  nougat_column #(.PARAMETERS("parameters.txt")) column (
    .clk(clk), .step(step), .sample(sample), .code(code), .count(count), .out(out)
  );

  string run_name, output_name;
  int file, periods, seed, code_number, weights, activations;
  real resolution;

  task automatic probe();
    sample = 1'b1;
    #0 sample = 1'b0;
  endtask

  task automatic write_sample();
    probe();
    $fwrite(file, "%.4f %.9f\n", $realtime, out);
  endtask

  // sample every resolution ns for length ns
  task automatic record(input real length);
    real stop;
    stop = $realtime + length;
    while ($realtime + resolution <= stop + 1e-6) begin
      #(resolution);
      write_sample();
    end
  endtask

  task automatic charge(input int cells);
    count = cells;
    step = 1'b1;
    #0 step = 1'b0;
  endtask

  // the settle bench: one full-scale period, transfer twice the limit long
  task automatic wave_run();
    real reset_time, transfer_time;
    reset_time = code == 4'b1111 ? 200.0 : 500.0;
    transfer_time = code == 4'b1111 ? 300.0 : 800.0;
    write_sample();
    record(reset_time);
    clk = 1'b0;
    record(ACTIVATION_DELAY);
    charge(16);
    record(transfer_time - ACTIVATION_DELAY);
  endtask

  // the slew bench: sixteen cells stepped in, then out, 300 ns apart
  task automatic slew_run();
    write_sample();
    record(150.0);
    clk = 1'b0;
    record(ACTIVATION_DELAY);
    charge(16);
    record(300.0);
    charge(0);
    record(300.0);
  endtask

  // every count at every code, each from a settled reset
  task automatic sweep_run();
    for (int index = 0; index < 16; index++)
      for (int cells = 0; cells <= 16; cells++) begin
        code = index;
        clk = 1'b1;
        #500.0;
        $fwrite(file, "cell %0d %0d\n", index, cells);
        clk = 1'b0;
        write_sample();
        record(ACTIVATION_DELAY);
        charge(cells);
        record(800.0 - ACTIVATION_DELAY);
      end
  endtask

  // random weights and activations, sampled at the end of every period
  task automatic mac_run();
    real period;
    period = code == 4'b1111 ? 400.0 : 1000.0;
    for (int index = 0; index < periods; index++) begin
      weights = $random(seed) & 16'hffff;
      activations = $random(seed) & 16'hffff;
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(ACTIVATION_DELAY);
      charge($countones(weights & activations));
      #(period / 2 - ACTIVATION_DELAY - 0.1);
      probe();
      $fwrite(file, "%0d %.9f\n", count, out);
      #0.1;
    end
  endtask

  initial begin
    if (!$value$plusargs("run=%s", run_name))
      $fatal(1, "testbench: give +run=wave, slew, sweep or mac");
    if (!$value$plusargs("output=%s", output_name))
      output_name = "model.out";
    if (!$value$plusargs("code=%d", code_number))
      code_number = 15;
    if (!$value$plusargs("periods=%d", periods))
      periods = 100000;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("resolution=%f", resolution))
      resolution = 0.1;
    code = code_number;
    file = $fopen(output_name, "w");
    if (file == 0)
      $fatal(1, "testbench: can't write %s", output_name);
    #0;
    if (run_name == "wave") wave_run();
    else if (run_name == "slew") slew_run();
    else if (run_name == "sweep") sweep_run();
    else if (run_name == "mac") mac_run();
    else $fatal(1, "testbench: unknown run %s", run_name);
    $fclose(file);
    $finish;
  end

endmodule
