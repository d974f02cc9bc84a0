// written by python3 -m thistle.model at corner tt: change the generator, not this file

function automatic real gm_high(input logic [4:0] code);
  case (code)
    5'd0: return 1.231385070e-05;
    5'd1: return 1.240593212e-05;
    5'd2: return 1.248999318e-05;
    5'd3: return 1.258490437e-05;
    5'd4: return 1.266282054e-05;
    5'd5: return 1.276044868e-05;
    5'd6: return 1.284959466e-05;
    5'd7: return 1.295031038e-05;
    5'd8: return 1.302324920e-05;
    5'd9: return 1.312666729e-05;
    5'd10: return 1.322114190e-05;
    5'd11: return 1.332792876e-05;
    5'd12: return 1.341563033e-05;
    5'd13: return 1.352566683e-05;
    5'd14: return 1.362621805e-05;
    5'd15: return 1.373994957e-05;
    5'd16: return 1.394443878e-05;
    5'd17: return 1.406345251e-05;
    5'd18: return 1.417229483e-05;
    5'd19: return 1.429547039e-05;
    5'd20: return 1.439673894e-05;
    5'd21: return 1.452395317e-05;
    5'd22: return 1.464034073e-05;
    5'd23: return 1.477215305e-05;
    5'd24: return 1.486772461e-05;
    5'd25: return 1.500362752e-05;
    5'd26: return 1.512803782e-05;
    5'd27: return 1.526902147e-05;
    5'd28: return 1.538501869e-05;
    5'd29: return 1.553096073e-05;
    5'd30: return 1.566462605e-05;
    5'd31: return 1.581622192e-05;
    default: return 0.0;
  endcase
endfunction

function automatic real gm_low(input logic [4:0] code);
  case (code)
    5'd0: return 1.314325235e-05;
    5'd1: return 1.323479971e-05;
    5'd2: return 1.331826303e-05;
    5'd3: return 1.341237294e-05;
    5'd4: return 1.348953118e-05;
    5'd5: return 1.358608225e-05;
    5'd6: return 1.367412104e-05;
    5'd7: return 1.377344390e-05;
    5'd8: return 1.384527958e-05;
    5'd9: return 1.394699935e-05;
    5'd10: return 1.403978356e-05;
    5'd11: return 1.414450057e-05;
    5'd12: return 1.423037599e-05;
    5'd13: return 1.433796041e-05;
    5'd14: return 1.443611449e-05;
    5'd15: return 1.454695478e-05;
    5'd16: return 1.474576591e-05;
    5'd17: return 1.486119156e-05;
    5'd18: return 1.496657016e-05;
    5'd19: return 1.508561605e-05;
    5'd20: return 1.518332319e-05;
    5'd21: return 1.530584963e-05;
    5'd22: return 1.541774140e-05;
    5'd23: return 1.554422314e-05;
    5'd24: return 1.563577120e-05;
    5'd25: return 1.576572353e-05;
    5'd26: return 1.588445091e-05;
    5'd27: return 1.601872288e-05;
    5'd28: return 1.612898181e-05;
    5'd29: return 1.626742753e-05;
    5'd30: return 1.639395710e-05;
    5'd31: return 1.653714814e-05;
    default: return 0.0;
  endcase
endfunction

function automatic real i_ref(input logic [4:0] code);
  case (code)
    5'd0: return 1.257688089e-05;
    5'd1: return 1.257688089e-05;
    5'd2: return 1.257688089e-05;
    5'd3: return 1.257688089e-05;
    5'd4: return 1.257688089e-05;
    5'd5: return 1.257688089e-05;
    5'd6: return 1.257688089e-05;
    5'd7: return 1.257688089e-05;
    5'd8: return 1.257688137e-05;
    5'd9: return 1.257688089e-05;
    5'd10: return 1.257688089e-05;
    5'd11: return 1.257688089e-05;
    5'd12: return 1.257688089e-05;
    5'd13: return 1.257688089e-05;
    5'd14: return 1.257688089e-05;
    5'd15: return 1.257688089e-05;
    5'd16: return 1.257688089e-05;
    5'd17: return 1.257688088e-05;
    5'd18: return 1.257688089e-05;
    5'd19: return 1.257688089e-05;
    5'd20: return 1.257688133e-05;
    5'd21: return 1.257688089e-05;
    5'd22: return 1.257688089e-05;
    5'd23: return 1.257688089e-05;
    5'd24: return 1.257688089e-05;
    5'd25: return 1.257688089e-05;
    5'd26: return 1.257688089e-05;
    5'd27: return 1.257688089e-05;
    5'd28: return 1.257688089e-05;
    5'd29: return 1.257688089e-05;
    5'd30: return 1.257688089e-05;
    5'd31: return 1.257688089e-05;
    default: return 0.0;
  endcase
endfunction

function automatic real i_charge(input logic [4:0] code);
  case (code)
    5'd0: return 2.497585832e-06;
    5'd1: return 2.497626234e-06;
    5'd2: return 2.497661936e-06;
    5'd3: return 2.497700982e-06;
    5'd4: return 2.497732093e-06;
    5'd5: return 2.497769939e-06;
    5'd6: return 2.497803463e-06;
    5'd7: return 2.497840223e-06;
    5'd8: return 2.497866142e-06;
    5'd9: return 2.497901928e-06;
    5'd10: return 2.497933686e-06;
    5'd11: return 2.497968568e-06;
    5'd12: return 2.497996446e-06;
    5'd13: return 2.498030490e-06;
    5'd14: return 2.498060731e-06;
    5'd15: return 2.498093991e-06;
    5'd16: return 2.498151403e-06;
    5'd17: return 2.498183483e-06;
    5'd18: return 2.498212011e-06;
    5'd19: return 2.498243405e-06;
    5'd20: return 2.498268672e-06;
    5'd21: return 2.498299253e-06;
    5'd22: return 2.498326572e-06;
    5'd23: return 2.498356640e-06;
    5'd24: return 2.498377881e-06;
    5'd25: return 2.498407299e-06;
    5'd26: return 2.498433451e-06;
    5'd27: return 2.498462224e-06;
    5'd28: return 2.498485229e-06;
    5'd29: return 2.498513346e-06;
    5'd30: return 2.498538315e-06;
    5'd31: return 2.498565765e-06;
    default: return 0.0;
  endcase
endfunction

function automatic real i_discharge(input logic [4:0] code);
  case (code)
    5'd0: return 2.489419130e-06;
    5'd1: return 2.489260504e-06;
    5'd2: return 2.489117436e-06;
    5'd3: return 2.488957843e-06;
    5'd4: return 2.488828349e-06;
    5'd5: return 2.488667989e-06;
    5'd6: return 2.488523371e-06;
    5'd7: return 2.488362009e-06;
    5'd8: return 2.488246630e-06;
    5'd9: return 2.488084527e-06;
    5'd10: return 2.487938466e-06;
    5'd11: return 2.487775473e-06;
    5'd12: return 2.487643259e-06;
    5'd13: return 2.487479427e-06;
    5'd14: return 2.487331680e-06;
    5'd15: return 2.487166760e-06;
    5'd16: return 2.486875970e-06;
    5'd17: return 2.486710009e-06;
    5'd18: return 2.486560298e-06;
    5'd19: return 2.486393177e-06;
    5'd20: return 2.486257586e-06;
    5'd21: return 2.486089507e-06;
    5'd22: return 2.485937886e-06;
    5'd23: return 2.485768579e-06;
    5'd24: return 2.485647402e-06;
    5'd25: return 2.485477299e-06;
    5'd26: return 2.485323827e-06;
    5'd27: return 2.485152419e-06;
    5'd28: return 2.485013353e-06;
    5'd29: return 2.484840837e-06;
    5'd30: return 2.484685176e-06;
    5'd31: return 2.484511253e-06;
    default: return 0.0;
  endcase
endfunction

function automatic real cap(input logic [4:0] code);
  case (code)
    5'd0: return 2.767635000e-12;
    5'd1: return 2.767670000e-12;
    5'd2: return 2.767710000e-12;
    5'd3: return 2.767760000e-12;
    5'd4: return 2.767800000e-12;
    5'd5: return 2.767860000e-12;
    5'd6: return 2.767915000e-12;
    5'd7: return 2.767980000e-12;
    5'd8: return 2.768025000e-12;
    5'd9: return 2.768100000e-12;
    5'd10: return 2.768170000e-12;
    5'd11: return 2.768255000e-12;
    5'd12: return 2.768325000e-12;
    5'd13: return 2.768410000e-12;
    5'd14: return 2.768495000e-12;
    5'd15: return 2.768595000e-12;
    5'd16: return 2.768775000e-12;
    5'd17: return 2.768890000e-12;
    5'd18: return 2.768990000e-12;
    5'd19: return 2.769115000e-12;
    5'd20: return 2.769215000e-12;
    5'd21: return 2.769340000e-12;
    5'd22: return 2.769465000e-12;
    5'd23: return 2.769610000e-12;
    5'd24: return 2.769715000e-12;
    5'd25: return 2.769865000e-12;
    5'd26: return 2.770005000e-12;
    5'd27: return 2.770175000e-12;
    5'd28: return 2.770315000e-12;
    5'd29: return 2.770490000e-12;
    5'd30: return 2.770665000e-12;
    5'd31: return 2.770865000e-12;
    default: return 0.0;
  endcase
endfunction

function automatic real q_high(input logic [4:0] code);
  case (code)
    5'd0: return 5.424689720e-16;
    5'd1: return 6.496828518e-16;
    5'd2: return 7.568967316e-16;
    5'd3: return 8.641106114e-16;
    5'd4: return 9.713244912e-16;
    5'd5: return 1.078538371e-15;
    5'd6: return 1.185752251e-15;
    5'd7: return 1.292966131e-15;
    5'd8: return 1.400180010e-15;
    5'd9: return 1.491555432e-15;
    5'd10: return 1.582930854e-15;
    5'd11: return 1.674306276e-15;
    5'd12: return 1.765681698e-15;
    5'd13: return 1.857057120e-15;
    5'd14: return 1.948432542e-15;
    5'd15: return 2.039807964e-15;
    5'd16: return 2.131183386e-15;
    5'd17: return 2.261524082e-15;
    5'd18: return 2.391864779e-15;
    5'd19: return 2.522205475e-15;
    5'd20: return 2.652546172e-15;
    5'd21: return 2.782886868e-15;
    5'd22: return 2.913227565e-15;
    5'd23: return 3.043568261e-15;
    5'd24: return 3.173908957e-15;
    5'd25: return 3.399705506e-15;
    5'd26: return 3.625502055e-15;
    5'd27: return 3.851298604e-15;
    5'd28: return 4.077095153e-15;
    5'd29: return 4.302891701e-15;
    5'd30: return 4.528688250e-15;
    5'd31: return 4.754484799e-15;
    default: return 0.0;
  endcase
endfunction

function automatic real q_low(input logic [4:0] code);
  case (code)
    5'd0: return 4.662284650e-15;
    5'd1: return 4.562920437e-15;
    5'd2: return 4.463556224e-15;
    5'd3: return 4.364192011e-15;
    5'd4: return 4.264827798e-15;
    5'd5: return 4.165463586e-15;
    5'd6: return 4.066099373e-15;
    5'd7: return 3.966735160e-15;
    5'd8: return 3.867370947e-15;
    5'd9: return 3.756505646e-15;
    5'd10: return 3.645640345e-15;
    5'd11: return 3.534775044e-15;
    5'd12: return 3.423909743e-15;
    5'd13: return 3.313044441e-15;
    5'd14: return 3.202179140e-15;
    5'd15: return 3.091313839e-15;
    5'd16: return 2.980448538e-15;
    5'd17: return 2.889264380e-15;
    5'd18: return 2.798080221e-15;
    5'd19: return 2.706896063e-15;
    5'd20: return 2.615711905e-15;
    5'd21: return 2.524527747e-15;
    5'd22: return 2.433343588e-15;
    5'd23: return 2.342159430e-15;
    5'd24: return 2.250975272e-15;
    5'd25: return 2.160763821e-15;
    5'd26: return 2.070552371e-15;
    5'd27: return 1.980340920e-15;
    5'd28: return 1.890129469e-15;
    5'd29: return 1.799918018e-15;
    5'd30: return 1.709706568e-15;
    5'd31: return 1.619495117e-15;
    default: return 0.0;
  endcase
endfunction

function automatic real delay_high(input logic [4:0] code);
  case (code)
    5'd0: return 4.600190941e-09;
    5'd1: return 4.688365302e-09;
    5'd2: return 4.776539663e-09;
    5'd3: return 4.864714023e-09;
    5'd4: return 4.952888384e-09;
    5'd5: return 5.041062745e-09;
    5'd6: return 5.129237106e-09;
    5'd7: return 5.217411467e-09;
    5'd8: return 5.305585828e-09;
    5'd9: return 5.451251524e-09;
    5'd10: return 5.596917220e-09;
    5'd11: return 5.742582917e-09;
    5'd12: return 5.888248613e-09;
    5'd13: return 6.033914309e-09;
    5'd14: return 6.179580006e-09;
    5'd15: return 6.325245702e-09;
    5'd16: return 6.470911398e-09;
    5'd17: return 6.280569203e-09;
    5'd18: return 6.090227007e-09;
    5'd19: return 5.899884811e-09;
    5'd20: return 5.709542616e-09;
    5'd21: return 5.519200420e-09;
    5'd22: return 5.328858224e-09;
    5'd23: return 5.138516029e-09;
    5'd24: return 4.948173833e-09;
    5'd25: return 4.394623465e-09;
    5'd26: return 3.841073098e-09;
    5'd27: return 3.287522730e-09;
    5'd28: return 2.733972362e-09;
    5'd29: return 2.180421995e-09;
    5'd30: return 1.626871627e-09;
    5'd31: return 1.073321259e-09;
    default: return 0.0;
  endcase
endfunction

function automatic real delay_low(input logic [4:0] code);
  case (code)
    5'd0: return 5.067186887e-09;
    5'd1: return 5.064902450e-09;
    5'd2: return 5.062618014e-09;
    5'd3: return 5.060333577e-09;
    5'd4: return 5.058049140e-09;
    5'd5: return 5.055764703e-09;
    5'd6: return 5.053480266e-09;
    5'd7: return 5.051195830e-09;
    5'd8: return 5.048911393e-09;
    5'd9: return 4.886737467e-09;
    5'd10: return 4.724563542e-09;
    5'd11: return 4.562389616e-09;
    5'd12: return 4.400215691e-09;
    5'd13: return 4.238041765e-09;
    5'd14: return 4.075867840e-09;
    5'd15: return 3.913693914e-09;
    5'd16: return 3.751519989e-09;
    5'd17: return 3.641838538e-09;
    5'd18: return 3.532157088e-09;
    5'd19: return 3.422475637e-09;
    5'd20: return 3.312794187e-09;
    5'd21: return 3.203112736e-09;
    5'd22: return 3.093431286e-09;
    5'd23: return 2.983749835e-09;
    5'd24: return 2.874068385e-09;
    5'd25: return 2.971133316e-09;
    5'd26: return 3.068198246e-09;
    5'd27: return 3.165263177e-09;
    5'd28: return 3.262328107e-09;
    5'd29: return 3.359393038e-09;
    5'd30: return 3.456457969e-09;
    5'd31: return 3.553522899e-09;
    default: return 0.0;
  endcase
endfunction
