* Two tones and two products on a 1.8 V level

* The tones at 2.44 and 2.45 GHz are 0.2 V and 0.19 V, and the products at
* 2.43 and 2.46 GHz are product_low and product_high.
Vlevel level 0 dc 1.8
Vtone1 a level dc 0 sin(0 0.2 2.44e9 0)
Vtone2 b a dc 0 sin(0 0.19 2.45e9 0)
Vlow c b dc 0 sin(0 {product_low} 2.43e9 0 0 30)
Vhigh drain c dc 0 sin(0 {product_high} 2.46e9 0 0 60)
Rload drain 0 1k
