# Etavolt measurement package
