// ============================================================================
// gpf_logic_operation_tb.sv    Routed logic in operation, activity dump
// ============================================================================

`timescale 1ns / 1ps

module gpf_logic_operation_tb;

  localparam real        PERIOD      = 307.7;
  localparam int         TARGET      = 19;
  localparam logic [4:0] EXPECTED    = 5'd18;
  localparam int         WINDOW      = 2000;

  // --------------------------------------------------------------------------
  // Routed netlist
  // --------------------------------------------------------------------------

  logic       clk            = 1'b0;
  logic       rst_n          = 1'b0;
  logic       comp           = 1'b0;
  logic       inject_request = 1'b0;
  logic       hit;
  logic       strobe;
  logic [4:0] trim;
  logic       trim_done;
  logic       trim_failed;

  gpf_logic dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .comp           (comp),
    .inject_request (inject_request),
    .hit            (hit),
    .strobe         (strobe),
    .trim           (trim),
    .trim_done      (trim_done),
    .trim_failed    (trim_failed)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Channel
  // --------------------------------------------------------------------------

  // The comparator answers each strobe while the code is below TARGET, so
  // the search must end one code below it.
  always @(posedge strobe) begin
    if (trim < TARGET) begin
      #45.0 comp = 1'b1;
      #60.0 comp = 1'b0;
    end
  end

  int hits = 0;

  always @(posedge clk) begin
    #1.0;
    if (hit === 1'b1) hits++;
  end

  task automatic stop(input string reason);
    $display("operation: %s (trim=%b done=%b failed=%b)", reason, trim, trim_done, trim_failed);
    $fatal(1, "gpf_logic_operation_tb failed");
  endtask

  // --------------------------------------------------------------------------
  // Reset, search, then the dumped window
  // --------------------------------------------------------------------------

  initial begin
    string vcd;
    int    pulse_every;
    int    injections;
    int    settle;
    int    schedule;
    int    crossings;
    int    pulses;
    int    hits_before;

    if (!$value$plusargs("vcd=%s", vcd)) stop("no +vcd=FILE given");
    if (!$value$plusargs("pulse_every=%d", pulse_every) || pulse_every < 2)
      stop("no +pulse_every=CROSSINGS given");

    // The routed netlist has no parameters, so the search length comes from
    // the RTL defaults that the flow built.
    if (!$value$plusargs("injections=%d", injections) || injections < 1)
      stop("no +injections=N given");
    if (!$value$plusargs("settle=%d", settle) || settle < 1)
      stop("no +settle=CROSSINGS given");

    // trim_done is due at the edge that ends the last trial's window
    schedule = 2 + settle + 5 * (1 + 4 * injections);
    repeat (3) @(posedge clk);
    #100.0 rst_n = 1'b1;
    crossings = 0;
    while (trim_done !== 1'b1 && crossings < schedule + 8) begin
      @(posedge clk);
      #2.0;
      crossings++;
    end
    if (crossings != schedule) stop($sformatf("trim_done after %0d crossings, schedule %0d", crossings, schedule));
    $display("trim_crossings = %0d", crossings);
    if (trim !== EXPECTED || trim_failed !== 1'b0) stop($sformatf("search ended at %0d, not %0d", trim, EXPECTED));

    // The window starts 10 ns after an edge and lasts a whole number of
    // crossings, so every net toggles a whole number of periods in it.
    @(posedge clk);
    #10.0;
    $dumpfile(vcd);
    $dumpvars(2, dut);
    hits_before = hits;
    pulses      = 0;
    for (int crossing = 0; crossing < WINDOW; crossing++) begin
      if (crossing % pulse_every == pulse_every / 2) begin
        fork
          begin
            #150.0 comp = 1'b1;
            #60.0  comp = 1'b0;
          end
        join_none
        pulses++;
      end
      #(PERIOD);
    end
    $dumpflush;

    if (hits - hits_before != pulses) stop($sformatf("%0d hits for %0d pulses", hits - hits_before, pulses));
    if (trim !== EXPECTED || trim_done !== 1'b1 || strobe !== 1'b0) stop("code or strobe moved after the search");
    $display("operation window: %0d crossings, %0d comparator pulses, %0d hits", WINDOW, pulses, hits - hits_before);
    $display("operation = pass");
    $finish;
  end

endmodule
