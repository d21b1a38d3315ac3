// Prints one parameter through the model's reader.
module parameter_reader;
    initial begin
        string name;
        if (!$value$plusargs("name=%s", name)) $fatal(1, "parameter_reader: +name=NAME is missing");
        $display("%s = %.17g", name, model_parameters::get(name));
        $finish;
    end
endmodule
