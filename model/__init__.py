"""Link model of the lane: pulse responses, statistical eye and the logic's word source."""
