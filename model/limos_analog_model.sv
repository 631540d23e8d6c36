// Real-number model of the LIMOS analog part: sensor, pedestal, ramp, comparator and level shifters.
`timescale 1ns / 1ps

module limos_analog_model #(
  parameter real STEP_NS = 5.0  // ramp integration step; crossings are interpolated within it
) (
  input  logic       rst,       // ramp reset, 1.2 V side
  input  logic       range,     // 1 fast (four units), 0 fine (one unit)
  input  logic [3:0] fstrim,
  input  real        temp_c,    // die temperature
  input  real        vdda,      // analog supply
  input  real        vsense_pull_v,  // DC pulled off VSENSE by a load, 0 in normal use
  output logic       cmp        // 1.2 V side, rises when VRAMP passes VSENSE
);

  localparam int ROWS = 512;

  // PARAMETERS FROM THE BLOCK RUNS
  // Sensor table over temperature (DC sweep): VSENSE, the pedestal VPED, and the ramp current of
  // each range into VRAMP held HOLD_V above the pedestal.
  int  sensor_rows = 0;
  real table_c        [ROWS];
  real table_vsense   [ROWS];
  real table_vped     [ROWS];
  real table_ifine    [ROWS];
  real table_ifast    [ROWS];
  // comparator over temperature: delay and input offset on the sensor's output
  int  comparator_rows = 0;
  real comparator_c   [ROWS];
  real comparator_td  [ROWS];
  real comparator_vos [ROWS];
  // release over temperature: the step that the ramp's first 0.2 us add, as charge, per range
  int  release_rows = 0;
  real release_c      [ROWS];
  real release_charge [2][ROWS];  // fine, fast

  real vdda_nominal   = 3.3;
  real hold_v         = 0.4;
  real c_fixed        = 0.0;  // F: FSTRIM 0, wiring and comparator input included
  real c_unit         = 0.0;  // F per FSTRIM step
  real g_fine         = 0.0;  // 1/V: relative fall of the ramp current per volt on VRAMP
  real g_fast         = 0.0;
  real dvsense_dvdda  = 0.0;  // supply sensitivities, V/V and 1/V
  real dvped_dvdda    = 0.0;
  real di_dvdda       = 0.0;
  bit  loaded         = 1'b0;

  // SENSOR, PEDESTAL AND RAMP CURRENT
  real vsense;
  real vped;
  real i_ramp0;   // ramp current at VRAMP = VPED + HOLD_V
  real g_ramp;
  real c_ramp;
  real td_s;
  real vos;
  real q_release;
  real vramp;

  // linear in temperature between rows, extended along the end segments
  function automatic real lookup(input real x, input int column);
    int  rows;
    int  index;
    real x0, x1, y0, y1;
    rows = column < 4 ? sensor_rows : column < 6 ? comparator_rows : release_rows;
    index = 1;
    while (index < rows - 1 && x > axis(column, index)) index++;
    x0 = axis(column, index - 1);
    x1 = axis(column, index);
    y0 = value(column, index - 1);
    if (rows == 1) return y0;
    y1 = value(column, index);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real axis(input int column, input int index);
    return column < 4 ? table_c[index] : column < 6 ? comparator_c[index] : release_c[index];
  endfunction

  function automatic real value(input int column, input int index);
    case (column)
      0:       return table_vsense[index];
      1:       return table_vped[index];
      2:       return table_ifine[index];
      3:       return table_ifast[index];
      4:       return comparator_td[index];
      5:       return comparator_vos[index];
      default: return release_charge[column - 6][index];
    endcase
  endfunction

  always @(temp_c, vdda, range, fstrim, vsense_pull_v, loaded) if (loaded) begin
    vsense    = lookup(temp_c, 0) + dvsense_dvdda * (vdda - vdda_nominal) - vsense_pull_v;
    vped      = lookup(temp_c, 1) + dvped_dvdda * (vdda - vdda_nominal);
    i_ramp0   = lookup(temp_c, range ? 3 : 2) * (1.0 + di_dvdda * (vdda - vdda_nominal));
    g_ramp    = range ? g_fast : g_fine;
    c_ramp    = c_fixed + c_unit * fstrim;
    td_s      = lookup(temp_c, 4);
    vos       = lookup(temp_c, 5);
  end

  // RAMP
  // In reset VRAMP sits on the pedestal. Released, it starts from VPED + Qrel/C and rises as
  // C dV/dt = I0 (1 - g (V - VPED - HOLD_V)).
  real previous;
  real crossed_ns;
  logic above = 1'b0;
  bit   released = 1'b0;

  initial begin
    cmp   = 1'b0;
    vramp = 0.0;
  end

  always @(negedge rst) if (loaded) begin
    q_release = lookup(temp_c, 6 + range);
    vramp     = vped + q_release / c_ramp;
    released = 1'b1;
  end

  always @(posedge rst) released = 1'b0;

  always begin
    #(STEP_NS);
    if (loaded) begin
      previous = vramp;
      if (released)
        vramp = vramp + i_ramp0 * (1.0 - g_ramp * (vramp - vped - hold_v)) / c_ramp * STEP_NS * 1.0e-9;
      else
        vramp = vped;

      // COMPARATOR: threshold VSENSE + Vos, output after its delay, through the down-shifter
      if ((vramp > vsense + vos) != above) begin
        above = vramp > vsense + vos;
        if (released && previous != vramp)
          crossed_ns = STEP_NS * (vsense + vos - previous) / (vramp - previous);
        else
          crossed_ns = STEP_NS;
        if (crossed_ns < 0.0) crossed_ns = 0.0;
        if (crossed_ns > STEP_NS) crossed_ns = STEP_NS;
        cmp <= #(td_s * 1.0e9 - STEP_NS + crossed_ns) above;
      end
    end
  end

  // PARAMETER FILE
  // One record a line, '#' comments:
  //   supply VDDA_NOMINAL DVSENSE_DVDDA DVPED_DVDDA DI_DVDDA
  //   hold HOLD_V
  //   capacitor C_FIXED C_UNIT
  //   release TEMP_C Q_FINE Q_FAST                (rising temperature)
  //   conductance G_FINE G_FAST
  //   sensor TEMP_C VSENSE VPED I_FINE I_FAST     (rising temperature)
  //   comparator TEMP_C TD_S VOS_V                (rising temperature)
  task automatic load(input string path);
    int    file;
    int    count;
    int    line_number;
    string line;
    string key;
    real   values[5];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "limos_analog_model: parameter file %s not found", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      key = "";
      count = $sscanf(line, "%s %f %f %f %f %f", key, values[0], values[1], values[2], values[3], values[4]);
      if (count <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "supply") begin
        expect_fields(path, line_number, count, 5);
        vdda_nominal  = values[0];
        dvsense_dvdda = values[1];
        dvped_dvdda   = values[2];
        di_dvdda      = values[3];
      end else if (key == "hold") begin
        expect_fields(path, line_number, count, 2);
        hold_v = values[0];
      end else if (key == "capacitor") begin
        expect_fields(path, line_number, count, 3);
        c_fixed = values[0];
        c_unit  = values[1];
      end else if (key == "release") begin
        expect_fields(path, line_number, count, 4);
        if (release_rows == ROWS) $fatal(1, "%s:%0d: more than %0d release rows", path, line_number, ROWS);
        if (release_rows > 0 && values[0] <= release_c[release_rows - 1])
          $fatal(1, "%s:%0d: release temperatures must rise", path, line_number);
        release_c[release_rows] = values[0];
        for (int column = 0; column < 2; column++) release_charge[column][release_rows] = values[column + 1];
        release_rows++;
      end else if (key == "conductance") begin
        expect_fields(path, line_number, count, 3);
        g_fine = values[0];
        g_fast = values[1];
      end else if (key == "sensor") begin
        expect_fields(path, line_number, count, 6);
        if (sensor_rows == ROWS) $fatal(1, "%s:%0d: more than %0d sensor rows", path, line_number, ROWS);
        if (sensor_rows > 0 && values[0] <= table_c[sensor_rows - 1])
          $fatal(1, "%s:%0d: sensor temperatures must rise", path, line_number);
        table_c[sensor_rows]      = values[0];
        table_vsense[sensor_rows] = values[1];
        table_vped[sensor_rows]   = values[2];
        table_ifine[sensor_rows]  = values[3];
        table_ifast[sensor_rows]  = values[4];
        sensor_rows++;
      end else if (key == "comparator") begin
        expect_fields(path, line_number, count, 4);
        if (comparator_rows == ROWS) $fatal(1, "%s:%0d: more than %0d comparator rows", path, line_number, ROWS);
        if (comparator_rows > 0 && values[0] <= comparator_c[comparator_rows - 1])
          $fatal(1, "%s:%0d: comparator temperatures must rise", path, line_number);
        comparator_c[comparator_rows]   = values[0];
        comparator_td[comparator_rows]  = values[1];
        comparator_vos[comparator_rows] = values[2];
        comparator_rows++;
      end else begin
        $fatal(1, "%s:%0d: unknown record '%s'", path, line_number, key);
      end
    end
    $fclose(file);

    if (sensor_rows < 2) $fatal(1, "%s: %0d sensor rows, at least 2 needed", path, sensor_rows);
    if (comparator_rows < 1) $fatal(1, "%s: no comparator row", path);
    if (release_rows < 1) $fatal(1, "%s: no release row", path);
    if (c_fixed <= 0.0 || c_unit <= 0.0) $fatal(1, "%s: no capacitor record", path);
    loaded = 1'b1;
  endtask

  task automatic expect_fields(input string path, input int line_number, input int count, input int wanted);
    if (count != wanted)
      $fatal(1, "%s:%0d: %0d fields, expected %0d", path, line_number, count, wanted);
  endtask

endmodule
