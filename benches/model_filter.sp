Duntra filter with Verilog-A transconductors
* ----------------------------------------------------------------------------
* model_filter.sp  Filter with the ota model in each ota's place
* ----------------------------------------------------------------------------

* corner.sp, cells_model.sp, ota.osdi and steps.sp are written into the run
* folder by the model benches, which run this deck there. steps.sp sets the
* code and the model parameters before each AC run.
.include corner.sp
.include cells_model.sp
.include ../model/ota_model.sp

* Model parameters, all but vq set again by steps.sp. vq is vcm, the level
* at which every pin is held while the ota is characterised.
.param ota_vq         = 0.85
.param ota_gm         = 10u
.param ota_gout       = 0
.param ota_cout       = 0
.param ota_tau_pole_p = 0
.param ota_tau_zero_p = 0
.param ota_tau_pole_n = 0
.param ota_tau_zero_n = 0
.param ota_cinp       = 0
.param ota_cinn       = 0
.param ota_tau_lead_p = 0
.param ota_tau_lead_n = 0

vdd    vdd    0      {vdd}
iref   vdd    iref   10u
rref   vdd    iref   10meg
vsig   sig    0      dc {vcm_level} ac 1

.include filter_fixture.sp

.control
pre_osdi ota.osdi
.endc

.include steps.sp
.end
