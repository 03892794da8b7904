// klasize va opamp_fc fits a parameter set at each locked corner into va/opamp_fc_CORNER.params,
// and its tt set is the default through va/opamp_fc_defaults.vams
// the two-pole body of va/opamp.va under the folded cascode's own module name
`define OPAMP_MODULE opamp_fc
`include "opamp_fc_defaults.vams"
`include "opamp.va"
