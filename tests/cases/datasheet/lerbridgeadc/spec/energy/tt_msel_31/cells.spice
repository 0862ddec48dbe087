* The cells of bench energy
* bdc_vdacgen, extracted by Magic
