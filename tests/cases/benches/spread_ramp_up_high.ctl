      if ramp = 1
        let start = start + 0.08
      end
