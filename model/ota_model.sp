* ----------------------------------------------------------------------------
* ota_model.sp  Verilog-A transconductor in the ota's place
* ----------------------------------------------------------------------------

* The filter top instances ota with the transistor cell's pins. Only inp,
* inn and out carry signal here. The including deck sets the .params.

.subckt ota vdd vss inp inn out tail nbs d1 d4
nota  inp inn out  ota_linear
.model ota_linear ota_va
+  gm         = {ota_gm}          gout       = {ota_gout}
+  cout       = {ota_cout}        vq         = {ota_vq}
+  tau_pole_p = {ota_tau_pole_p}  tau_zero_p = {ota_tau_zero_p}
+  tau_pole_n = {ota_tau_pole_n}  tau_zero_n = {ota_tau_zero_n}
+  cinp       = {ota_cinp}        tau_lead_p = {ota_tau_lead_p}
+  cinn       = {ota_cinn}        tau_lead_n = {ota_tau_lead_n}
.ends ota
