// parameter sets for each corner are fitted by klasize va opamp_fc
// the two-pole body of va/opamp.va under the folded cascode's own module name
`define OPAMP_MODULE opamp_fc
`include "opamp.va"
