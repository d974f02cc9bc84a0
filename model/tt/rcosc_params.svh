// written by python3 -m thistle.model at corner tt: change the generator, not this file

function automatic real gm_high(input logic [4:0] code);
  case (code)
    5'd0: return 1.231385070e-05;
    5'd1: return 1.240593212e-05;
    5'd2: return 1.248999318e-05;
    5'd3: return 1.258490437e-05;
    5'd4: return 1.266282054e-05;
    5'd5: return 1.276044868e-05;
    5'd6: return 1.284959465e-05;
    5'd7: return 1.295031038e-05;
    5'd8: return 1.302324921e-05;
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
    5'd19: return 1.429547040e-05;
    5'd20: return 1.439673886e-05;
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
    5'd11: return 1.414450056e-05;
    5'd12: return 1.423037599e-05;
    5'd13: return 1.433796041e-05;
    5'd14: return 1.443611449e-05;
    5'd15: return 1.454695478e-05;
    5'd16: return 1.474576591e-05;
    5'd17: return 1.486119156e-05;
    5'd18: return 1.496657016e-05;
    5'd19: return 1.508561605e-05;
    5'd20: return 1.518332265e-05;
    5'd21: return 1.530584963e-05;
    5'd22: return 1.541774140e-05;
    5'd23: return 1.554422314e-05;
    5'd24: return 1.563577120e-05;
    5'd25: return 1.576572353e-05;
    5'd26: return 1.588445091e-05;
    5'd27: return 1.601872288e-05;
    5'd28: return 1.612898180e-05;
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
    5'd17: return 1.257688089e-05;
    5'd18: return 1.257688089e-05;
    5'd19: return 1.257688089e-05;
    5'd20: return 1.257688089e-05;
    5'd21: return 1.257688089e-05;
    5'd22: return 1.257688089e-05;
    5'd23: return 1.257688089e-05;
    5'd24: return 1.257688089e-05;
    5'd25: return 1.257688089e-05;
    5'd26: return 1.257688089e-05;
    5'd27: return 1.257688088e-05;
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
    5'd1: return 2.497626229e-06;
    5'd2: return 2.497661926e-06;
    5'd3: return 2.497700971e-06;
    5'd4: return 2.497732073e-06;
    5'd5: return 2.497769923e-06;
    5'd6: return 2.497803455e-06;
    5'd7: return 2.497840214e-06;
    5'd8: return 2.497866142e-06;
    5'd9: return 2.497901925e-06;
    5'd10: return 2.497933679e-06;
    5'd11: return 2.497968560e-06;
    5'd12: return 2.497996433e-06;
    5'd13: return 2.498030477e-06;
    5'd14: return 2.498060726e-06;
    5'd15: return 2.498093984e-06;
    5'd16: return 2.498151403e-06;
    5'd17: return 2.498183480e-06;
    5'd18: return 2.498212006e-06;
    5'd19: return 2.498243398e-06;
    5'd20: return 2.498268520e-06;
    5'd21: return 2.498299243e-06;
    5'd22: return 2.498326567e-06;
    5'd23: return 2.498356634e-06;
    5'd24: return 2.498377881e-06;
    5'd25: return 2.498407297e-06;
    5'd26: return 2.498433447e-06;
    5'd27: return 2.498462218e-06;
    5'd28: return 2.498485219e-06;
    5'd29: return 2.498513336e-06;
    5'd30: return 2.498538310e-06;
    5'd31: return 2.498565758e-06;
    default: return 0.0;
  endcase
endfunction

function automatic real i_discharge(input logic [4:0] code);
  case (code)
    5'd0: return 2.489419130e-06;
    5'd1: return 2.489260491e-06;
    5'd2: return 2.489117425e-06;
    5'd3: return 2.488957836e-06;
    5'd4: return 2.488828336e-06;
    5'd5: return 2.488667976e-06;
    5'd6: return 2.488523360e-06;
    5'd7: return 2.488362002e-06;
    5'd8: return 2.488246631e-06;
    5'd9: return 2.488084512e-06;
    5'd10: return 2.487938454e-06;
    5'd11: return 2.487775466e-06;
    5'd12: return 2.487643245e-06;
    5'd13: return 2.487479413e-06;
    5'd14: return 2.487331668e-06;
    5'd15: return 2.487166753e-06;
    5'd16: return 2.486875970e-06;
    5'd17: return 2.486709993e-06;
    5'd18: return 2.486560285e-06;
    5'd19: return 2.486393169e-06;
    5'd20: return 2.486257570e-06;
    5'd21: return 2.486089491e-06;
    5'd22: return 2.485937872e-06;
    5'd23: return 2.485768570e-06;
    5'd24: return 2.485647402e-06;
    5'd25: return 2.485477280e-06;
    5'd26: return 2.485323812e-06;
    5'd27: return 2.485152409e-06;
    5'd28: return 2.485013334e-06;
    5'd29: return 2.484840818e-06;
    5'd30: return 2.484685160e-06;
    5'd31: return 2.484511243e-06;
    default: return 0.0;
  endcase
endfunction

function automatic real cap(input logic [4:0] code);
  case (code)
    5'd0: return 2.767635000e-12;
    5'd1: return 2.767706250e-12;
    5'd2: return 2.767777500e-12;
    5'd3: return 2.767848750e-12;
    5'd4: return 2.767920000e-12;
    5'd5: return 2.767991250e-12;
    5'd6: return 2.768062500e-12;
    5'd7: return 2.768133750e-12;
    5'd8: return 2.768205000e-12;
    5'd9: return 2.768276250e-12;
    5'd10: return 2.768347500e-12;
    5'd11: return 2.768418750e-12;
    5'd12: return 2.768490000e-12;
    5'd13: return 2.768561250e-12;
    5'd14: return 2.768632500e-12;
    5'd15: return 2.768703750e-12;
    5'd16: return 2.768775000e-12;
    5'd17: return 2.768914333e-12;
    5'd18: return 2.769053667e-12;
    5'd19: return 2.769193000e-12;
    5'd20: return 2.769332333e-12;
    5'd21: return 2.769471667e-12;
    5'd22: return 2.769611000e-12;
    5'd23: return 2.769750333e-12;
    5'd24: return 2.769889667e-12;
    5'd25: return 2.770029000e-12;
    5'd26: return 2.770168333e-12;
    5'd27: return 2.770307667e-12;
    5'd28: return 2.770447000e-12;
    5'd29: return 2.770586333e-12;
    5'd30: return 2.770725667e-12;
    5'd31: return 2.770865000e-12;
    default: return 0.0;
  endcase
endfunction

function automatic real q_high(input logic [4:0] code);
  case (code)
    5'd0: return 3.120845719e-15;
    5'd1: return 3.184688458e-15;
    5'd2: return 3.248531197e-15;
    5'd3: return 3.312373936e-15;
    5'd4: return 3.376216675e-15;
    5'd5: return 3.440059414e-15;
    5'd6: return 3.503902153e-15;
    5'd7: return 3.567744892e-15;
    5'd8: return 3.631587631e-15;
    5'd9: return 3.680948285e-15;
    5'd10: return 3.730308939e-15;
    5'd11: return 3.779669593e-15;
    5'd12: return 3.829030247e-15;
    5'd13: return 3.878390901e-15;
    5'd14: return 3.927751555e-15;
    5'd15: return 3.977112209e-15;
    5'd16: return 4.041942613e-15;
    5'd17: return 4.039446696e-15;
    5'd18: return 4.036950778e-15;
    5'd19: return 4.034454861e-15;
    5'd20: return 4.031958944e-15;
    5'd21: return 4.029463027e-15;
    5'd22: return 4.026967110e-15;
    5'd23: return 4.024471193e-15;
    5'd24: return 4.021975276e-15;
    5'd25: return 3.981779341e-15;
    5'd26: return 3.941583406e-15;
    5'd27: return 3.901387471e-15;
    5'd28: return 3.861191536e-15;
    5'd29: return 3.820995601e-15;
    5'd30: return 3.780799666e-15;
    5'd31: return 3.740603731e-15;
    default: return 0.0;
  endcase
endfunction

function automatic real q_low(input logic [4:0] code);
  case (code)
    5'd0: return 5.448068138e-15;
    5'd1: return 5.339462151e-15;
    5'd2: return 5.230856165e-15;
    5'd3: return 5.122250178e-15;
    5'd4: return 5.013644192e-15;
    5'd5: return 4.905038205e-15;
    5'd6: return 4.796432219e-15;
    5'd7: return 4.687826232e-15;
    5'd8: return 4.579220246e-15;
    5'd9: return 4.466248398e-15;
    5'd10: return 4.353276551e-15;
    5'd11: return 4.240304704e-15;
    5'd12: return 4.127332857e-15;
    5'd13: return 4.014361009e-15;
    5'd14: return 3.901389162e-15;
    5'd15: return 3.788417315e-15;
    5'd16: return 3.570068307e-15;
    5'd17: return 3.467298397e-15;
    5'd18: return 3.364528487e-15;
    5'd19: return 3.261758577e-15;
    5'd20: return 3.158988666e-15;
    5'd21: return 3.056218756e-15;
    5'd22: return 2.953448846e-15;
    5'd23: return 2.850678936e-15;
    5'd24: return 2.747909026e-15;
    5'd25: return 2.655368301e-15;
    5'd26: return 2.562827577e-15;
    5'd27: return 2.470286853e-15;
    5'd28: return 2.377746129e-15;
    5'd29: return 2.285205405e-15;
    5'd30: return 2.192664680e-15;
    5'd31: return 2.100123956e-15;
    default: return 0.0;
  endcase
endfunction

function automatic real delay_high(input logic [4:0] code);
  case (code)
    5'd0: return 4.861820389e-09;
    5'd1: return 4.877643786e-09;
    5'd2: return 4.893467183e-09;
    5'd3: return 4.909290580e-09;
    5'd4: return 4.925113977e-09;
    5'd5: return 4.940937374e-09;
    5'd6: return 4.956760771e-09;
    5'd7: return 4.972584168e-09;
    5'd8: return 4.988407564e-09;
    5'd9: return 5.047465819e-09;
    5'd10: return 5.106524074e-09;
    5'd11: return 5.165582329e-09;
    5'd12: return 5.224640584e-09;
    5'd13: return 5.283698839e-09;
    5'd14: return 5.342757094e-09;
    5'd15: return 5.401815349e-09;
    5'd16: return 5.384992166e-09;
    5'd17: return 5.460020623e-09;
    5'd18: return 5.535049081e-09;
    5'd19: return 5.610077539e-09;
    5'd20: return 5.685105996e-09;
    5'd21: return 5.760134454e-09;
    5'd22: return 5.835162911e-09;
    5'd23: return 5.910191369e-09;
    5'd24: return 5.985219827e-09;
    5'd25: return 5.976347790e-09;
    5'd26: return 5.967475754e-09;
    5'd27: return 5.958603717e-09;
    5'd28: return 5.949731680e-09;
    5'd29: return 5.940859644e-09;
    5'd30: return 5.931987607e-09;
    5'd31: return 5.923115571e-09;
    default: return 0.0;
  endcase
endfunction

function automatic real delay_low(input logic [4:0] code);
  case (code)
    5'd0: return 4.989315447e-09;
    5'd1: return 4.977246321e-09;
    5'd2: return 4.965177195e-09;
    5'd3: return 4.953108069e-09;
    5'd4: return 4.941038943e-09;
    5'd5: return 4.928969817e-09;
    5'd6: return 4.916900691e-09;
    5'd7: return 4.904831565e-09;
    5'd8: return 4.892762439e-09;
    5'd9: return 4.781997598e-09;
    5'd10: return 4.671232757e-09;
    5'd11: return 4.560467916e-09;
    5'd12: return 4.449703075e-09;
    5'd13: return 4.338938234e-09;
    5'd14: return 4.228173394e-09;
    5'd15: return 4.117408553e-09;
    5'd16: return 3.627929039e-09;
    5'd17: return 3.561612599e-09;
    5'd18: return 3.495296160e-09;
    5'd19: return 3.428979720e-09;
    5'd20: return 3.362663280e-09;
    5'd21: return 3.296346841e-09;
    5'd22: return 3.230030401e-09;
    5'd23: return 3.163713962e-09;
    5'd24: return 3.097397522e-09;
    5'd25: return 3.162436272e-09;
    5'd26: return 3.227475021e-09;
    5'd27: return 3.292513771e-09;
    5'd28: return 3.357552521e-09;
    5'd29: return 3.422591270e-09;
    5'd30: return 3.487630020e-09;
    5'd31: return 3.552668770e-09;
    default: return 0.0;
  endcase
endfunction
