package model_params;

  localparam int F_LO = 18;
  localparam int F_HI = F_LO + 16;
  localparam int DUTY = F_HI + 16;
  localparam int SIDES = DUTY + 8 + 11;
  localparam int MID = SIDES + 3 * 32;
  localparam int MID_SIDES = MID + 16;
  localparam int LOADS = MID_SIDES + 3 * 16;
  localparam int RESTART = LOADS + 4;
  localparam int COUNT = RESTART + 6;

  real values [0:COUNT-1];
  bit  present [0:COUNT-1];
  bit  loaded = 1'b0;

  function automatic string side_name(int side);
    return side == 0 ? "cold" : side == 1 ? "near" : "hot";
  endfunction

  function automatic string key_name(int index);
    case (index)
      0: return "vdd";
      1: return "temperature";
      2: return "tref";
      3: return "vlo";
      4: return "vhi";
      5: return "vmid";
      6: return "r";
      7: return "c1";
      8: return "c2";
      9: return "ip_up";
      10: return "ip_dn";
      11: return "ip_up_lo";
      12: return "ip_dn_lo";
      13: return "ip_up_hi";
      14: return "ip_dn_hi";
      15: return "ctrl_min";
      16: return "ctrl_max";
      17: return "pfd_delay";
      DUTY + 8: return "pfd_reset";
      DUTY + 9: return "div_delay";
      DUTY + 10: return "t_cold";
      DUTY + 11: return "droop_lo";
      DUTY + 12: return "droop_hi";
      DUTY + 13: return "preset_time";
      DUTY + 14: return "bias_time";
      DUTY + 15: return "trim_step";
      DUTY + 16: return "comparator_offset";
      DUTY + 17: return "t_near";
      DUTY + 18: return "t_hot";
      LOADS: return "keeper_lo";
      LOADS + 1: return "keeper_hi";
      LOADS + 2: return "rw";
      LOADS + 3: return "cw";
      default: ;
    endcase
    if (index >= F_LO && index < F_HI) return $sformatf("f_lo_%0d", index - F_LO);
    if (index >= F_HI && index < DUTY) return $sformatf("f_hi_%0d", index - F_HI);
    if (index >= DUTY && index < DUTY + 8) return $sformatf("duty_%0d", index - DUTY);
    if (index >= SIDES && index < MID)
      return $sformatf("f_%s_%s_%0d", ((index - SIDES) % 32) < 16 ? "lo" : "hi",
                       side_name((index - SIDES) / 32), (index - SIDES) % 16);
    if (index >= MID && index < MID_SIDES) return $sformatf("f_mid_%0d", index - MID);
    if (index >= MID_SIDES && index < LOADS)
      return $sformatf("f_mid_%s_%0d", side_name((index - MID_SIDES) / 16), (index - MID_SIDES) % 16);
    if (index >= RESTART && index < COUNT)
      return $sformatf("restart_%s_%0d", (index - RESTART) < 3 ? "rise" : "fall", 12 + 2 * ((index - RESTART) % 3));
    return "";
  endfunction

  function automatic int key_index(string name);
    for (int index = 0; index < COUNT; index++)
      if (key_name(index) == name) return index;
    return -1;
  endfunction

  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_number(string text);
    byte character;
    if (text.len() == 0) return 1'b0;
    for (int index = 0; index < text.len(); index++) begin
      character = text[index];
      if (!((character >= "0" && character <= "9") || character == "." || character == "e"
            || character == "E" || character == "+" || character == "-"))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // every line is blank, a comment, or exactly a name and a number
  function automatic void read_line(string path, int number, string line, bit replacing);
    string name_text;
    string number_text;
    int    count;
    int    key;
    real   value;
    byte   character;

    count = 0;
    name_text = "";
    number_text = "";
    for (int index = 0; index < line.len(); index++) begin
      character = line[index];
      if (character == "#") break;
      if (is_space(character)) continue;
      if (index == 0 || is_space(line[index - 1])) count++;
      if (count == 1) name_text = {name_text, string'(character)};
      if (count == 2) number_text = {number_text, string'(character)};
    end
    if (count == 0) return;
    if (count != 2 || !is_number(number_text) || $sscanf(number_text, "%f", value) != 1)
      $fatal(1, "model: %s line %0d is not a name and a number: %s", path, number, line);
    key = key_index(name_text);
    if (key < 0)
      $fatal(1, "model: %s line %0d has an unknown key %s", path, number, name_text);
    if (present[key] && !replacing)
      $fatal(1, "model: %s line %0d repeats %s", path, number, name_text);
    values[key] = value;
    present[key] = 1'b1;
  endfunction

  function automatic void read_file(string path, bit replacing);
    string line;
    int    file;
    int    number;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      read_line(path, number, line, replacing);
    end
    $fclose(file);
  endfunction

  // +params names the whole set, and +override a case file whose keys replace some of them
  function automatic void load();
    string path;
    string override;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=PATH given");
    read_file(path, 1'b0);
    for (int index = 0; index < COUNT; index++)
      if (!present[index])
        $fatal(1, "model: %s has no %s", path, key_name(index));
    if ($value$plusargs("override=%s", override))
      read_file(override, 1'b1);
    loaded = 1'b1;
  endfunction

  function automatic real get(string name);
    int key;
    if (!loaded) load();
    key = key_index(name);
    if (key < 0) $fatal(1, "model: no parameter %s", name);
    return values[key];
  endfunction

endpackage
