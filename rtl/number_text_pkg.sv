// -----------------------------------------------------------------------------
// number_text_pkg.sv  Checks on numbers read as text
// -----------------------------------------------------------------------------
package number_text_pkg;

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // [sign] digits [. digits] [e [sign] digits], at least one mantissa digit
  function automatic bit is_number_text(string text);
    int k, digits;
    k      = 0;
    digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin
      k++;
      digits++;
    end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin
        k++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      digits = 0;
      while (k < text.len() && is_digit(text[k])) begin
        k++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  // nan, inf or infinity in any case, with an optional sign
  function automatic bit is_non_finite_text(string text);
    string bare;
    byte   character;
    bare = "";
    for (int k = 0; k < text.len(); k++) begin
      character = text[k];
      if (k == 0 && (character == "+" || character == "-")) continue;
      if (character >= "A" && character <= "Z") character = character + 8'd32;
      bare = {bare, string'(character)};
    end
    return bare == "nan" || bare == "inf" || bare == "infinity";
  endfunction

endpackage
