// Word splitting and number checks for the model's text inputs. The includer declares words,
// word_count, WORD_LIMIT and fail.

  // Words split on blanks, tabs and line ends, none for a comment
  task automatic split_line(input string line);
    int  start = -1;
    byte character;
    word_count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : " ";
      if (character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (start >= 0) begin
          if (word_count < WORD_LIMIT) words[word_count] = line.substr(start, i - 1);
          word_count++;
          start = -1;
        end
      end else if (start < 0) begin
        if (word_count == 0 && character == "#") return;
        start = i;
      end
    end
  endtask

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(input string text);
    int i = 0, digits = 0, exponent_digits = 0;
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
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  task automatic number(input int position, output real value);
    string text = words[position];
    if (!is_number(text))
      fail($sformatf("%s is not a number", text));
    value = text.atoreal();
  endtask
