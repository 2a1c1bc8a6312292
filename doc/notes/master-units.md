# Copy ratio of the I_exp master

The gain cells were sized for copies of four W=20 L=20 units carrying 0.25 to 1.08 uA. With the retuned law,
I_exp runs from 0.17 to 0.75 uA, and a two-unit master would have put each copy unit 40% above that range,
where gain2's tail correction runs away.

The master is now three units, and every four-unit copy carries 4/3 of I_exp, inside the range the cells were
sized for. The pad copy is three units too, so it stays 1:1.
