// Reader for the model's parameter and stimulus files: one "name value" pair a line.
package param_file;

  typedef real table_t[string];
  typedef string words_t[$];

  function automatic words_t split(input string line);
    words_t words;
    string  word;
    word = "";
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] inside {" ", "\t", "\n", "\r"}) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[index])};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  // A number is a word that %g reads whole. Verilator's $sscanf returns -1 when the input runs
  // out after a conversion, so a lone number reads as 1 or -1 and anything after it as 2.
  function automatic bit to_real(input string word, output real value);
    string tail;
    int    fields;
    value = 0.0;
    fields = $sscanf(word, "%g%s", value, tail);
    return (fields == 1 || fields == -1) && value == value;
  endfunction

  // Blank lines and lines starting with # are skipped. A file that can't be opened, a line that
  // is not a name and a number, and a name given twice stop the run.
  function automatic void load(input string path, ref table_t values);
    int     handle;
    int     number;
    string  line;
    words_t words;
    real    value;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "%s: cannot open", path);
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      words = split(line);
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (words.size() != 2 || !to_real(words[1], value))
        $fatal(1, "%s:%0d: not a name and a number: %s", path, number, line);
      if (values.exists(words[0])) $fatal(1, "%s:%0d: %s given twice", path, number, words[0]);
      values[words[0]] = value;
    end
    $fclose(handle);
    if (number == 0) $fatal(1, "%s: empty", path);
  endfunction

  function automatic real get(ref table_t values, input string name, input string path);
    if (!values.exists(name)) $fatal(1, "%s: no value for %s", path, name);
    return values[name];
  endfunction

endpackage
