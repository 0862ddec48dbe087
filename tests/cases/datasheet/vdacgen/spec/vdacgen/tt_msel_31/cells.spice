* The cells of bench vdacgen
* bdc_vdacgen, extracted by Magic
