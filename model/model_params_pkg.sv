// The fitted parameters of the model at one corner. model_params.svh is written by model/fit.py into
// the run folder of the bench that fitted it, and the build finds it there through -I.
`timescale 1ps / 1fs
package model_params_pkg;
`include "model_params.svh"
endpackage
