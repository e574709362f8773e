# emeref measurement package
