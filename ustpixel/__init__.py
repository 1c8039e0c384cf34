"""ustpixel-frontend: the project's own measurement code."""
