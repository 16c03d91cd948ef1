* gebq_rstring_noise
* The thermal noise of a gebq_rstring's body, which the kit's behavioural body
* resistor has lost. Rnoise, a copy of the body, is shorted by Vnoise, and Fnoise
* drives its short-circuit noise current 4kT/R across the string, which gives the
* string its 4kTR. No current flows in that loop outside a noise analysis, so the
* injector adds no conductance. It stays out of gebq_rstring itself because in a
* transient run at ss_cold its presence held the overload bench's steps to a fifth
* of their length. The size and body come from benches/string_size.spice, whose body
* takes the corner's sheet resistance at its temperature (benches/kit_terms.spice),
* so the copy's model carries no temperature terms of its own. ngspice ignores l and
* w beside r, and the string bench reads them back.
.subckt gebq_rstring_noise A B VSS
Rnoise noise VSS resbody_noise r={string_body} scale={string_units} l={string_unit_length} w=0.35
Vnoise noise VSS dc 0
Fnoise A B Vnoise 1
.model resbody_noise r tnom=25
.ends gebq_rstring_noise
