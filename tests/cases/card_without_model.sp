* kagbioamp_card of the tt corner, without its .model line
