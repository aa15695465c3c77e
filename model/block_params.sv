// Reader for the corner parameter file named by +params.
`timescale 1ns / 1ps

package block_params;

    // Icarus 13 crashes on a queue of reals in an automatic task, so every
    // list below is counted first and then filled as a dynamic array.

    // CHARACTERS
    function automatic bit is_blank(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == 8'd13;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_key(input string text);
        byte c;
        if (text.len() == 0)
            return 0;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (!(c >= "a" && c <= "z") && c != "_" && !(i > 0 && is_digit(c)))
                return 0;
        end
        return 1;
    endfunction

    // A decimal number with an optional sign, fraction and exponent. atoreal
    // alone would read "1.5x" as 1.5, so the whole word is checked here.
    function automatic bit is_number(input string text);
        int  i;
        int  digits;
        byte c;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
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
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    // WORDS OF A LINE
    task automatic split(input string line, output string words[]);
        int  count;
        int  start;
        int  k;
        bit  in_word;

        count = 0;
        in_word = 0;
        for (int i = 0; i < line.len(); i++) begin
            if (!is_blank(line[i]) && !in_word)
                count++;
            in_word = !is_blank(line[i]);
        end

        words = new[count];
        k = 0;
        in_word = 0;
        start = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i < line.len() && !is_blank(line[i])) begin
                if (!in_word)
                    start = i;
                in_word = 1;
            end else if (in_word) begin
                words[k] = line.substr(start, i - 1);
                k++;
                in_word = 0;
            end
        end
    endtask

    // FILE CACHE
    // The file is read and checked once, at the first request, and every
    // module then looks its keys up in these lists.
    string loaded_path = "";
    string line_keys[];
    int    line_numbers[];
    int    first_value[];
    int    value_count[];
    string value_text[];

    task automatic load(input string path);
        int    file;
        int    line_number;
        int    lines;
        int    total;
        string line;
        string first;
        string words[];

        if (path == loaded_path)
            return;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "parameter file %s cannot be opened", path);

        line_keys    = new[0];
        line_numbers = new[0];
        first_value  = new[0];
        value_count  = new[0];
        value_text   = new[0];
        line_number = 0;
        lines = 0;
        total = 0;
        while ($fgets(line, file)) begin
            line_number++;
            split(line, words);
            if (words.size() == 0)
                continue;
            first = words[0];
            if (first[0] == "#")
                continue;

            // Line checks
            if (!is_key(first))
                $fatal(1, "%s:%0d: bad key '%s'", path, line_number, first);
            if (words.size() < 2)
                $fatal(1, "%s:%0d: key %s has no value", path, line_number, first);
            if (first == "corner") begin
                if (words.size() != 2)
                    $fatal(1, "%s:%0d: corner takes one word", path, line_number);
            end else begin
                for (int i = 1; i < words.size(); i++)
                    if (!is_number(words[i]))
                        $fatal(1, "%s:%0d: value %0d of %s is not a number: '%s'",
                               path, line_number, i, first, words[i]);
            end
            for (int k = 0; k < lines; k++)
                if (line_keys[k] == first)
                    $fatal(1, "%s:%0d: key %s repeats line %0d",
                           path, line_number, first, line_numbers[k]);

            // Store
            line_keys    = new[lines + 1](line_keys);
            line_numbers = new[lines + 1](line_numbers);
            first_value  = new[lines + 1](first_value);
            value_count  = new[lines + 1](value_count);
            value_text   = new[total + words.size() - 1](value_text);
            line_keys[lines]    = first;
            line_numbers[lines] = line_number;
            first_value[lines]  = total;
            value_count[lines]  = words.size() - 1;
            for (int i = 1; i < words.size(); i++)
                value_text[total + i - 1] = words[i];
            total += words.size() - 1;
            lines++;
        end
        $fclose(file);
        loaded_path = path;
    endtask

    task automatic find(input string path, input string key, output string values[]);
        load(path);
        foreach (line_keys[k])
            if (line_keys[k] == key) begin
                values = new[value_count[k]];
                foreach (values[i])
                    values[i] = value_text[first_value[k] + i];
                return;
            end
        $fatal(1, "parameter file %s has no key %s", path, key);
    endtask

    task automatic has_key(input string path, input string key, output bit found);
        load(path);
        found = 0;
        foreach (line_keys[k])
            if (line_keys[k] == key)
                found = 1;
    endtask

    // PUBLIC READERS
    task automatic file_given(output bit given, output string path);
        given = $value$plusargs("params=%s", path);
        if (given && path.len() == 0)
            $fatal(1, "+params is given without a file name");
    endtask

    // A count of 0 takes any number of values.
    task automatic read_reals(input string path, input string key, input int count,
                              output real values[]);
        string words[];
        string word;
        find(path, key, words);
        if (count > 0 && words.size() != count)
            $fatal(1, "parameter file %s: key %s has %0d values, %0d expected",
                   path, key, words.size(), count);
        values = new[words.size()];
        foreach (words[i]) begin
            word = words[i];
            values[i] = word.atoreal();
        end
    endtask

    task automatic read_real(input string path, input string key, output real value);
        real values[];
        read_reals(path, key, 1, values);
        value = values[0];
    endtask

endpackage
