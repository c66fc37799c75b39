// included in a module body, which holds the names, values and seen arrays it reads into
  function automatic int index_of(string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // plain decimal only, so that nan, inf and hex never reach atoreal
  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;

    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real value_of(string name);
    return values[index_of(name)];
  endfunction

  task automatic read_parameters(input string filename, input string owner);
    int file;
    int number;
    int count;
    int index;
    int cut;
    real value;
    string line, text, name, field, extra, missing;

    foreach (seen[i]) seen[i] = 0;
    file = $fopen(filename, "r");
    if (file == 0) $fatal(1, "%s: cannot open parameter file '%s'", owner, filename);

    // name value pairs
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      text = line;
      cut = -1;
      for (int i = 0; i < line.len() && cut < 0; i++) if (line[i] == "#") cut = i;
      if (cut >= 0) text = line.substr(0, cut - 1);

      name = "";
      field = "";
      extra = "";
      count = $sscanf(text, "%s %s %s", name, field, extra);
      if (count == 1) $fatal(1, "%s:%0d: '%s' has no value", filename, number, name);
      if (count > 2) $fatal(1, "%s:%0d: '%s %s' is followed by '%s'", filename, number, name, field, extra);

      if (count == 2) begin
        index = index_of(name);
        if (index < 0) $fatal(1, "%s:%0d: unknown parameter '%s'", filename, number, name);
        if (seen[index]) $fatal(1, "%s:%0d: parameter '%s' is given twice", filename, number, name);
        if (!is_number(field)) $fatal(1, "%s:%0d: %s: not a number: '%s'", filename, number, name, field);
        value = field.atoreal();
        if (value != value || value - value != 0.0)
          $fatal(1, "%s:%0d: %s: not a finite number: '%s'", filename, number, name, field);
        values[index] = value;
        seen[index] = 1;
      end
    end
    $fclose(file);

    missing = "";
    foreach (names[i]) if (!seen[i]) missing = {missing, " ", names[i]};
    if (missing.len() > 0) $fatal(1, "%s: missing parameters:%s", filename, missing);
  endtask
