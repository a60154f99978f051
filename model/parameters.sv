// Model parameters

package model_parameters;

    // Read one parameter from the command line of the run
    // A missing value stops the run, so no parameter ever falls back to a default.
    function automatic real value_of(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: no parameter %s", name);
        return value;
    endfunction

    // Signed decision of a comparator output
    function automatic real polarity(input logic decision);
        return decision ? 1.0 : -1.0;
    endfunction

endpackage
