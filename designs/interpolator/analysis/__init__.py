"""Hand analyses of the interpolator, one module for each part that the sizing script sets."""
