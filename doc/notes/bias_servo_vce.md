# Servo pair above 1.4 V at slow_cold

The first servo took vk two Vbe below the collector of the pair, through the follower and a diode. At -20 C the two Vbe lifted that collector while the pair's emitters, which follow vcc, sat low at 3.42 V, and the pair device reached 1.50 V of Vce (bias op, slow_cold, schematic).

The level diode is now a resistor whose drop is 0.4 vk, set by its ratio to the vk bleed, and the follower's collector drop is a resistor carrying that bleed current. The largest HBT Vce in the block is now 1.30 V at fast_cold.
