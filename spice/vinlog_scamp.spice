* vinlog_scamp: vinlog_ota around vinlog_sccap

.subckt vinlog_scamp VDD VSS IOTA VCM SENSE_P SENSE_N OUT
+ OTA_EN OTA_EN_N AMP_XV AMP_XV_N AMP_XO AMP_XO_N AMP_SP AMP_SP_N AMP_SN AMP_SN_N
+ AMP_CF[2] AMP_CF[1] AMP_CF[0] AMP_CF_N[2] AMP_CF_N[1] AMP_CF_N[0]
xota VDD VSS IOTA OTA_EN OTA_EN_N VCM X OUT vinlog_ota
xcap VDD VSS SENSE_P SENSE_N VCM X OUT AMP_XV AMP_XV_N AMP_XO AMP_XO_N AMP_SP AMP_SP_N AMP_SN AMP_SN_N
+ AMP_CF[2] AMP_CF[1] AMP_CF[0] AMP_CF_N[2] AMP_CF_N[1] AMP_CF_N[0] vinlog_sccap
.ends
