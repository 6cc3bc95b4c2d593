# Kreslo regulator model
