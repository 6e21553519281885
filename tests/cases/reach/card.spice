.model ldo_va ldo_model
+ gda=3.40661
+ ga_max=0.961868
+ ka=0.00409404
+ cp=1.39869e-11
