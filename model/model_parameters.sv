`timescale 1ns / 1ps

package model_parameters;

    real value [string];
    bit loaded = 0;

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // A decimal number with an optional sign, point and exponent, and nothing after it.
    function automatic bit is_number(string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
        while (i < text.len() && is_digit(text.getc(i))) begin
            i++;
            digits++;
        end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && is_digit(text.getc(i))) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
            i++;
            if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text.getc(i))) begin
                i++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    // Every line holds one name and one value in SI units. Blank lines and lines starting
    // with # are skipped, and anything else that does not parse stops the run.
    function automatic void load();
        string path, line, word, words [$];
        int fd, number, count;
        real number_value;

        if (loaded) return;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: +parameters=FILE is missing");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);

        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;

            words.delete();
            word = "";
            for (int i = 0; i < line.len(); i++) begin
                if (is_space(line.getc(i))) begin
                    if (word.len() > 0) words.push_back(word);
                    word = "";
                end else word = {word, string'(line.getc(i))};
            end
            if (word.len() > 0) words.push_back(word);

            if (words.size() == 0 || words[0].getc(0) == "#") continue;
            count = words.size() == 2 && is_number(words[1]) ? $sscanf(words[1], "%f", number_value) : 0;
            if (count != 1) $fatal(1, "model: %s line %0d is not a name and a value: %s", path, number, line);
            if (value.exists(words[0])) $fatal(1, "model: %s line %0d repeats %s", path, number, words[0]);
            value[words[0]] = number_value;
        end
        $fclose(fd);
        loaded = 1;
    endfunction

    function automatic real get(string name);
        load();
        if (!value.exists(name)) $fatal(1, "model: parameter %s is missing", name);
        return value[name];
    endfunction

endpackage
